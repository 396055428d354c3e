txa predriver: input capacitance, balance and enable levels
* ------------------------------------------------------------------
* txa_predrv.sp : tx_predrv input load, bal and en states
* ------------------------------------------------------------------
.param vrx = {vdd < 1.17 ? 0.40 : (vdd > 1.23 ? 0.50 : 0.45)}
.param ain=1 balin=0 enin=1

vdd   vdd  0 {vdd}
iref  vdd  iref 50u
va    a    0 dc {ain*vdd} ac 1
vab   ab   0 dc {(1-ain)*vdd}
vbal  bal  0 {balin*vdd}
ven   en   0 {enin*vdd}
xbias iref vdd nb vdd 0 tx_bias
xpm   a  ab bal nb en opm onm vdd 0 tx_predrv
xpl   a  ab bal nb en opl onl vdd 0 tx_predrv
xdrv  opm onm opl onl nb en padp padn vdd 0 tx_drv
vrx   rx   0 {vrx}
rlp   padp rx 50
rln   padn rx 50

.control
set num_threads=1
foreach state 0 1
  alterparam ain = $state
  reset
  ac lin 1 800meg 800meg
  let cin = 1e15*imag(i(va))/(2*pi*800e6)/2
  let cin = abs(cin)
  echo "a_cin_ff_$state = $&cin"
end
alterparam ain = 1
alterparam balin = 1
reset
op
let dop = 1000*(v(opm) - v(onm))
let mid = v(opm)
let dpad = 1000*(v(padn) - v(padp))
echo "bal_op_on_mv = $&dop"
echo "bal_level = $&mid"
let ibal = 1000*(2*v(rx) - v(padp) - v(padn))/50
echo "bal_pad_diff_mv = $&dpad"
echo "bal_tail_ma = $&ibal"
alterparam balin = 0
alterparam enin = 0
reset
op
let lop = v(opm)
let itl = 1000*(2*v(rx) - v(padp) - v(padn))/50
echo "off_op = $&lop"
echo "off_tail_ma = $&itl"
.endc
.end
