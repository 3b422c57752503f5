* OFFSET SWEEP
* the p copies of both networks and of the clamp, out stepped through in at the fit temperature
foreach offset OFFSET_STEPS
  alter vout_hp dc = $offset
  alter vout_lp dc = $offset
  alter vout_kp dc = $offset
  ac lin 1 100 100
  let c_hi = imag(i(vin_hp)) / (2 * pi * 100)
  let c_lo = imag(i(vin_lp)) / (2 * pi * 100)
  let c_clamp = imag(i(vin_kp)) / (2 * pi * 100)
  echo model_offset $offset
  print c_hi c_lo c_clamp
  destroy all
end
