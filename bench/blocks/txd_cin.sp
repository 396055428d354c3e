* ------------------------------------------------------------------
* txd_cin.sp : input charge of the transmitter front cells
* ------------------------------------------------------------------

Vdd   vdd  0  {vdd}
Vss   vss  0  0
Vhi   hi   0  {vdd}

* one rising input per cell, the rest held
Vmd   md   0  pulse(0 {vdd} 0.5n 50p 50p 2n 5n)
Vmp   mp   0  pulse(0 {vdd} 0.5n 50p 50p 2n 5n)
Vsd   sd   0  pulse(0 {vdd} 0.5n 50p 50p 2n 5n)
Vsc   sc   0  pulse(0 {vdd} 0.5n 50p 50p 2n 5n)
Vck   ck   0  pulse(0 {vdd} 0.5n 50p 50p 2n 5n)

Xmux  md vss vss vss mp vss vss hi y yb vdd vss tx_mux4
Xser  sd vss vss vss vss vss vss vss hi vss vss vss vss vss vss sc vss vss q0 q1 q2 q3 vdd vss tx_ser2
Xck   ck vss vss vss hi hi hi hi vss hi c0 c1 c2 c3 c4 c5 c6 c7 c200 c200b vdd vss tx_clkbuf

.tran 2p 2n
.control
set num_threads=1
run
let vs = v(vdd)[0]
meas tran qmd integ i(vmd) from=0.4n to=1.5n
meas tran qmp integ i(vmp) from=0.4n to=1.5n
meas tran qsd integ i(vsd) from=0.4n to=1.5n
meas tran qsc integ i(vsc) from=0.4n to=1.5n
meas tran qck integ i(vck) from=0.4n to=1.5n
let cin_mux_d_ff = -qmd/vs*1e15
let cin_mux_p_ff = -qmp/vs*1e15
let cin_ser_d_ff = -qsd/vs*1e15
let cin_ser_c_ff = -qsc/vs*1e15
let cin_clkbuf_ff = -qck/vs*1e15
echo cin_mux_d_ff = $&cin_mux_d_ff
echo cin_mux_p_ff = $&cin_mux_p_ff
echo cin_ser_d_ff = $&cin_ser_d_ff
echo cin_ser_c_ff = $&cin_ser_c_ff
echo cin_clkbuf_ff = $&cin_clkbuf_ff
.endc
.end
