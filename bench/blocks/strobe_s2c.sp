strobe_s2c: rx_s2c duty, delay and input capacitance
.param cm = {vdd - 0.35}
.param sw = 0.25
vsup vdd 0 {vdd}
vp sp 0 pwl(0 {cm} 30p {cm+sw} 595p {cm+sw} 655p {cm-sw} 1220p {cm-sw} 1280p {cm+sw}) r=30p
vn sn 0 pwl(0 {cm} 30p {cm-sw} 595p {cm-sw} 655p {cm+sw} 1220p {cm+sw} 1280p {cm-sw}) r=30p
rp sp ip 50
rn sn in 50
XS ip in y vdd 0 rx_s2c
XD y 0 0 0 0 0 0 0 yd vdd 0 rx_dly
.csparam vsup = {vdd}
.control
let vh = vsup/2
tran 2p 12n
meas tran tr1 when v(y)=vh rise=6
meas tran tf1 when v(y)=vh fall=1 td=$&tr1
meas tran tr2 when v(y)=vh rise=1 td=$&tf1
let vdf = v(ip)-v(in)
meas tran tx when vdf=0 rise=6
let duty = 100*(tf1-tr1)/(tr2-tr1)
let dly = (tr1-tx)*1e12
if dly < 0
  let dly = dly + 1250
end
echo "s2c_duty_pct = $&duty"
echo "s2c_delay_ps = $&dly"
let isup = -mean(i(vsup))
let is = isup*1e3
echo "supply_ma = $&is"
alter vp ac = 1
ac lin 1 800meg 800meg
let cin = imag(-i(vp))/(2*pi*800e6)*1e15
print cin
.endc
.end
