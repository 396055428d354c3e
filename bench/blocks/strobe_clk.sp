strobe_clk: rx_clkbuf duty, skew, edges and gating
vsup vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 0.1n 60p 60p 565p 1.25n)
rin in ina 50
XI1N ai ina 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XI1P ai ina vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XI2N a ai 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XI2P a ai vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
ven en0 0 pwl(0 0 3.03n 0 3.09n {vdd} 9.4n {vdd} 9.46n 0)
ren en0 en 1k
XC a en cke cko vdd 0 rx_clkbuf
* 48 slicer clock inputs and 200 fF of wire on each clock
XLEN 0 cke 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=48
XLEP vdd cke vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=96
XLEQ vdd cke vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=96
CWE cke 0 200f
XLON 0 cko 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=48
XLOP vdd cko vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=96
XLOQ vdd cko vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=96
CWO cko 0 200f
.csparam vsup = {vdd}
.control
let vh = vsup/2
let v2 = 0.2*vsup
let v8 = 0.8*vsup
tran 2p 12n
meas tran ta when v(a)=vh rise=5
meas tran tfa when v(a)=vh fall=5
meas tran ter when v(cke)=vh rise=1 td=$&ta
meas tran tef when v(cke)=vh fall=1 td=$&ter
meas tran ter2 when v(cke)=vh rise=1 td=$&tef
meas tran tor when v(cko)=vh rise=1 td=$&ter
meas tran tof when v(cko)=vh fall=1 td=$&tor
meas tran tr1 when v(cke)=v2 rise=1 td=$&ta
meas tran tr2 when v(cke)=v8 rise=1 td=$&ta
meas tran tf1 when v(cke)=v8 fall=1 td=$&ter
meas tran tf2 when v(cke)=v2 fall=1 td=$&ter
meas tran ta2 when v(a)=vh rise=6
let dutya = 100*(tfa-ta)/(ta2-ta)
echo "duty_a_pct = $&dutya"
let dly = (ter-ta)*1e12
let dutye = 100*(tef-ter)/(ter2-ter)
let dutyo = 100*(tof-tor)/(ter2-ter)
let skew = (tor-tef)*1e12
let trise = (tr2-tr1)*1e12
let tfall = (tf2-tf1)*1e12
echo "clk_delay_ps = $&dly"
echo "duty_cke_pct = $&dutye"
echo "duty_cko_pct = $&dutyo"
echo "skew_ps = $&skew"
echo "rise_2080_ps = $&trise"
echo "fall_2080_ps = $&tfall"
let isup = -mean(i(vsup))*1e3
echo "supply_ma = $&isup"
wrdata /tmp/strobe_clk.txt v(a) v(en) v(cke) v(cko)
.endc
.end
