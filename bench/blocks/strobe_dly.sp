strobe_dly: rx_dly delay against code
vsup vdd 0 {vdd}
vc c 0 0
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vin in 0 pulse(0 {vdd} 0.1n 60p 60p 565p 1.25n)
rin in ina 50
XI1N ai ina 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XI1P ai ina vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XI2N a ai 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XI2P a ai vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
Cwa a 0 20f
XD a c d0 d1 d2 d3 d4 d5 y vdd 0 rx_dly
XL1N yl y 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XL1P yl y vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
.csparam vsup = {vdd}
.control
let vh = vsup/2
set list = ( 0 1 2 3 4 5 6 31 32 33 61 62 63 64 )
foreach kk $list
  let k = $kk
  let code = k
  if k = 64
    let code = 32
    alter vc dc = $&vsup
  end
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b5 = floor(code/32)
  alter vd0 dc = b0*vsup
  alter vd1 dc = b1*vsup
  alter vd2 dc = b2*vsup
  alter vd3 dc = b3*vsup
  alter vd4 dc = b4*vsup
  alter vd5 dc = b5*vsup
  tran 2p 5.4n
  meas tran ta when v(a)=vh rise=3
  meas tran tfa when v(a)=vh fall=3
  let t1 = ta
  let t2 = tfa
  meas tran ty when v(y)=vh rise=1 td=$&t1
  meas tran tfy when v(y)=vh fall=1 td=$&t2
  let dr0 = (ty-ta)*1e12
  let df0 = (tfy-tfa)*1e12
  echo "code $&k rise $&dr0 fall $&df0"
  destroy all
end
.endc
.end
