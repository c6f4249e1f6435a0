* Voltage and current injection at the break of loop $loop, the other breaks closed
foreach other n p d
  alter vbreak_$other acmag = 0
  alter iinject_$other acmag = 0
end

alter vbreak_$loop acmag = 1
ac dec 20 0.01 1g
let amp_re = real(v(amp_$loop))
let amp_im = imag(v(amp_$loop))
let line_re = real(v(line_$loop))
let line_im = imag(v(line_$loop))
wrdata pm_{$loop}_{$code}_voltage.txt amp_re amp_im line_re line_im
destroy

alter vbreak_$loop acmag = 0
alter iinject_$loop acmag = 1
ac dec 20 0.01 1g
let break_re = real(i(vbreak_$loop))
let break_im = imag(i(vbreak_$loop))
wrdata pm_{$loop}_{$code}_current.txt break_re break_im
destroy
alter iinject_$loop acmag = 0
