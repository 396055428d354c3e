* ----------------------------------------------------------------------------
* ch_rlgc.sp : 16 ps section of 50 ohm FR4 stripline
* ----------------------------------------------------------------------------
* A trace model, not a circuit on the kit, so plain R, L and C are used.
* The series arm runs from a to b and the shunt arm sits at b. len scales
* the section from its 16 ps base, and every element scales with it, so the
* corners stay put. Keep len at 1 or below to hold the section under 16 ps.
.subckt ch_rlgc a b ref len=1

* DC resistance
R_dc    a    s0    {0.03051*len}

* Skin effect and roughness, R || L pairs at 200 MHz, 880 MHz and 4 GHz
* The pairs follow a skin corner at 40 MHz and a roughness factor that
* rises from 1 to 2 around 370 MHz. No pair sits below the corner, so the
* internal inductance adds only 11 % to the 800 pH at DC.
R_s1    s0   s1    {0.09214*len}
L_s1    s0   s1    {73.32p*len}
R_s2    s1   s2    {0.2124*len}
L_s2    s1   s2    {38.42p*len}
R_s3    s2   s3    {0.5428*len}
L_s3    s2   s3    {21.60p*len}

* External inductance, 800 pH in all at 800 MHz
L_ext   s3   b     {753.9p*len}

* Shunt capacitance, 320 fF in all at 800 MHz
C_inf   b    ref   {307.9f*len}

* Dielectric loss, R-C branches at 290 MHz and 3.5 GHz
* tan d stays within 7 % of 0.02 from 200 MHz to 5 GHz. Below that the
* dielectric loss is too small to matter. A third branch would flatten it
* further but adds about 15 % to the channel's transient time.
R_d1    b    d1    {48.28k/len}
C_d1    d1   ref   {11.37f*len}
R_d2    b    d2    {4006/len}
C_d2    d2   ref   {11.35f*len}

.ends ch_rlgc
