* ----------------------------------------------------------------------------
* ch_esd.sp : bond pad and ESD diodes, 200 fF
* ----------------------------------------------------------------------------
.subckt ch_esd pad vdd vss

* ESD clamps to both rails
XDP vdd pad vss diodevdd_2kv
XDN vdd pad vss diodevss_2kv

* The kit's bondpad model is empty, so the pad metal is this wire load.
* 148 fF plus about 52 fF of diode junction at a 0.45 V pad gives 200 fF.
Ccw_pad pad vss 148f

.ends ch_esd
