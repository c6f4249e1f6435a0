* Trim search to the calibrated current
* The search runs on the master fixture's trim sources and leaves them at the code whose
* splitter input current is nearest 10 uA times the corner's MIM factor.

* Save the search's own vectors, because a decision on a vector that was not saved only logs an
* error and leaves the trim where it was.
save v(vdd) i(visplit)
op
let supply = v(vdd)
set supply = "$&supply"
destroy
set trim_code = 0

* decide each bit from the top, as the calibration does
foreach bit 5 4 3 2 1 0
  let trial = $trim_code + 2^$bit
  set trial = "$&trial"
  foreach k 0 1 2 3 4 5
    let level = floor($trial / 2^$k) % 2 * $supply
    alter vtrim$k dc = $&level
  end
  op
  if abs(i(visplit)) le calibrated_current
    set trim_code = $trial
  end
  destroy
end

* read the code found and the next one up
set candidates = ( $trim_code )
if $trim_code lt 63
  let upper = $trim_code + 1
  set candidates = ( $trim_code "$&upper" )
end
set best_code = $trim_code
let best_error = 1
foreach candidate $candidates
  foreach k 0 1 2 3 4 5
    let level = floor($candidate / 2^$k) % 2 * $supply
    alter vtrim$k dc = $&level
  end
  op
  let error = abs(abs(i(visplit)) / calibrated_current - 1)
  set error = "$&error"
  destroy
  if $error lt best_error
    set best_code = $candidate
    let best_error = $error
  end
end

* set the nearer code
foreach k 0 1 2 3 4 5
  let level = floor($best_code / 2^$k) % 2 * $supply
  alter vtrim$k dc = $&level
end
op
let master_ua = 1e6 * abs(i(visplit))
echo "trim_code = $best_code"
echo "master_ua = $&master_ua"
destroy
