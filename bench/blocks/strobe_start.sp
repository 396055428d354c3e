strobe_start: rx_dly bias start-up from a supply ramp
vsup vdd 0 pwl(0 0 20n {vdd})
vin in 0 pulse(0 {vdd} 0.1n 60p 60p 565p 1.25n)
rin in a0 50
XI1N ai a0 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XI1P ai a0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XI2N a ai 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XI2P a ai vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XD a 0 vdd 0 0 0 0 vdd y vdd 0 rx_dly
.csparam vsup = {vdd}
.control
tran 10p 60n uic
let vh = vsup/2
meas tran nb_end find v(xd.nb) at=59n
meas tran nb_mid find v(xd.nb) at=30n
meas tran ty when v(y)=vh rise=1 td=50n
echo "start_nb_30n = $&nb_mid"
echo "start_nb_60n = $&nb_end"
.endc
.end
