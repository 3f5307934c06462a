* Ring DCO and divider as a phase integrator, fitted to the transistor blocks at one corner
.subckt dco_divider VREG VSS DIV
+ fc=1.1e9 kv=1e9 kq=0 n=22 fref=50e6 delay=0 iload=5e-3 gload=0 vdd=1.8

* frequency reference point
* VC holds VREG's operating point for the whole run (R C of 1e9 s), so the ring runs at fc at
* the start whatever small offset the LDO shows under a DC load, and kv acts on the change.
Rvc VREG VC 1e6
Cvc VC VSS 1e3

* ring supply current
Bload VREG VSS I = max(iload + gload * (V(VREG, VSS) - V(VC, VSS)), 0)

* phase against the reference, in DIV cycles (1 V a cycle)
* Only the difference from the reference is integrated, so the node stays within a cycle of
* zero and the solver's relative tolerance does not eat into the phase.
Bphase VSS PHASE I = (fc + kv * (V(VREG, VSS) - V(VC, VSS)) + kq * (V(VREG, VSS) - V(VC, VSS))^2) / n - fref
Cphase PHASE VSS 1

* DIV rises where the reference's own phase plus the error crosses a whole cycle
Bdiv DIV VSS V = vdd / 2 * (1 + tanh(60 * sin(2 * pi * (fref * (time - delay) + V(PHASE, VSS)))))
.ends
