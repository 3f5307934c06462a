* Fine DAC and LDO for bring-up: linear code to voltage with the DAC and LDO poles
.subckt dac_ldo VSS FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 VREG
+ v0=1.25 lsb=0.787e-3 vdd=1.8

Bdac DAC VSS V = v0 + lsb * (64 * V(FINE6) + 32 * V(FINE5) + 16 * V(FINE4) + 8 * V(FINE3)
+ + 4 * V(FINE2) + 2 * V(FINE1) + V(FINE0)) / vdd
Rdac DAC VREF 1k
Cdac VREF VSS 8p

Bldo LDO VSS V = V(VREF)
Rldo LDO VREG 0.1
Cldo VREG VSS 160n
.ends
