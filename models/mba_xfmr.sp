* Mikrobandamp interstage and output transformer, lumped coupled-coil model
* The kit has no inductor model, so this file reaches every run through spice.include.

* Coupling between the two halves of each winding. The sign-off model leaves
* the halves uncoupled, so the common mode sees the whole differential
* inductance a side. A stability record sets it to 0.5 with
* `signoff sim ... --at coil_half_k=0.5`, which holds the differential
* inductance and raises the common-mode resonance by sqrt((1 + k)/(1 - k)).
.param coil_half_k=0

.subckt mba_xfmr pp pn pc sp sn sc
.param lhalf=260p kmag=-0.2 qcoil=7.5 fq=32g khalf={coil_half_k}
.param rhalf={2*3.14159265*fq*lhalf/qcoil}
.param lself={lhalf/(1+khalf)}

* PRIMARY HALVES
Lp1 pp xp1 {lself}
Rp1 xp1 pc {rhalf}
Lp2 pn xp2 {lself}
Rp2 xp2 pc {rhalf}

* SECONDARY HALVES
Ls1 sp xs1 {lself}
Rs1 xs1 sc {rhalf}
Ls2 sn xs2 {lself}
Rs2 xs2 sc {rhalf}

* MAGNETIC COUPLING
* P+ couples to S+ with -kmag, so the pair that carries the cross capacitor
* (P+ to S-) sees kmag.
Kp1s1 Lp1 Ls1 {-kmag}
Kp2s2 Lp2 Ls2 {-kmag}

* HALVES OF EACH WINDING
* Each half runs from its end to the centre tap, so differential current
* enters the dotted end of one half and leaves that of the other. The
* coefficient is therefore negative for fluxes that add, and
* lself (1 + khalf) = lhalf holds the differential inductance.
Kp1p2 Lp1 Lp2 {-khalf}
Ks1s2 Ls1 Ls2 {-khalf}
.ends mba_xfmr
