ch_rlgc series and shunt arms of one section
* ----------------------------------------------------------------------------
* ch_rlgc_z.sp : series and shunt arms of one ch_rlgc section
* ----------------------------------------------------------------------------

* Series arm with b on ref, shunt arm seen from b with a open
Iser  0  as  dc 1 ac 1
Xser  as 0   0   ch_rlgc
Ishu  0  bs  dc 0 ac 1
Xshu  ao bs  0   ch_rlgc

.control
set num_threads=1
op
let r_dc = v(as)
set r_dc = $&r_dc
let r_dc_line_ohm = r_dc * 147.5
echo "rlgc_r_dc_line_ohm = $&r_dc_line_ohm"

ac dec 40 1meg 6g

* Arms per section
let zser = v(as)
let yshu = 1 / v(bs)
let r_ser = real(zser)
let l_ser = imag(zser) / (2 * pi * frequency)
let g_shu = real(yshu)
let c_shu = imag(yshu) / (2 * pi * frequency)
let tan_d = g_shu / imag(yshu)
meas ac r_100mhz      find r_ser  at=100meg
meas ac r_800mhz      find r_ser  at=800meg
meas ac r_1600mhz     find r_ser  at=1.6g
meas ac l_1mhz        find l_ser  at=1meg
meas ac l_800mhz      find l_ser  at=800meg
meas ac c_800mhz      find c_shu  at=800meg
meas ac tan_d_300mhz  find tan_d  at=300meg
meas ac tan_d_800mhz  find tan_d  at=800meg
meas ac tan_d_3200mhz find tan_d  at=3.2g

* Conductor resistance over DC, and the internal inductance left at DC
let rise_800mhz = r_800mhz / $r_dc
let rise_1600mhz = r_1600mhz / r_800mhz
let l_dc_ratio = l_1mhz / l_800mhz
echo "rlgc_r_rise_800mhz = $&rise_800mhz"
echo "rlgc_r_rise_x2_1600mhz = $&rise_1600mhz"
echo "rlgc_l_dc_ratio = $&l_dc_ratio"

* Section impedance and delay at 800 MHz
let z0_800mhz = sqrt(l_800mhz / c_800mhz)
let delay_ps = sqrt(l_800mhz * c_800mhz) * 1e12
echo "rlgc_z0_ohm = $&z0_800mhz"
echo "rlgc_delay_ps = $&delay_ps"

* |Z0| from 1 MHz up, the crossing of R and wL, and the band within 10 %
let z0_mag = sqrt(mag(zser) / mag(yshu))
let r_over_wl = r_ser / imag(zser)
meas ac z0_1mhz   find z0_mag at=1meg
meas ac z0_10mhz  find z0_mag at=10meg
meas ac z0_100mhz find z0_mag at=100meg
meas ac z0_5ghz   find z0_mag at=5g
meas ac f_r_eq_wl when r_over_wl=1 fall=1
meas ac f_z0_10pct when z0_mag=55 cross=last
meas ac z0_max max z0_mag from=$&f_z0_10pct to=5g
meas ac z0_min min z0_mag from=$&f_z0_10pct to=5g
.endc
.end
