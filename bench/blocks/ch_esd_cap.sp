ch_esd pad capacitance at 800 MHz
* ----------------------------------------------------------------------------
* ch_esd_cap.sp : pad capacitance of ch_esd at 800 MHz
* ----------------------------------------------------------------------------

Vdd  vdd 0 {vdd}
Vpad pad 0 dc 0.45 ac 1
XE   pad vdd 0 ch_esd

.control
set num_threads=1

* Pad bias at the lane's common mode, then its low and high ends
foreach vbias 0.45 0.30 0.60
  alter Vpad dc = $vbias
  ac lin 1 800meg 800meg
  let cap_ff = real(imag(-i(Vpad)) / (2 * pi * frequency)) * 1e15
  let res_kohm = 1e-3 / real(-i(Vpad))
  if $vbias = 0.45
    echo "esd_cap_ff = $&cap_ff"
    echo "esd_shunt_kohm = $&res_kohm"
  else
    echo "cap at $vbias V: $&cap_ff fF"
  end
end
.endc
.end
