"""Waveform measurements for the Temtrim testbenches"""
