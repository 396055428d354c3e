* ----------------------------------------------------------------------------
* ch_step.sp : 40 ps connector section at 55 ohm
* ----------------------------------------------------------------------------
* A connector model, not a circuit on the kit, so plain L and C are used.
* Five lossless 8 ps L sections. 55 ohm against 50 ohm reflects 4.8 %.
.subckt ch_step a b ref

L_1     a    c1    440p
C_1     c1   ref   145.5f
L_2     c1   c2    440p
C_2     c2   ref   145.5f
L_3     c2   c3    440p
C_3     c3   ref   145.5f
L_4     c3   c4    440p
C_4     c4   ref   145.5f
L_5     c4   b     440p
C_5     b    ref   145.5f

.ends ch_step
