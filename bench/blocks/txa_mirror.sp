txa mirror chain: unit current in the driver tails
* ------------------------------------------------------------------
* txa_mirror.sp : tail current per unit against iref
* ------------------------------------------------------------------
vddb  vddb 0 {vdd}
vddd  vddd 0 {vdd}
iref  vddb iref 50u
xbias iref vddb nb vddb 0 tx_bias
vmp   mp   0 {vdd}
vmn   mn   0 0
xdrv  mp mn mp mn nb vddd padp padn vddd 0 tx_drv

* pads held well above the stack, tails saturated
vpp   padp 0 0.6
vpn   padn 0 0.6

.control
set num_threads=1
op
let unit = -1e6*(i(vpp) + i(vpn))/240
let tail = -1000*(i(vpp) + i(vpn))
let nbv  = v(nb)
let biasv = v(xdrv.bias)
echo "tail_unit_ua = $&unit"
echo "tail_ma = $&tail"
echo "nb = $&nbv"
echo "tail_gate = $&biasv"
.endc
.end
