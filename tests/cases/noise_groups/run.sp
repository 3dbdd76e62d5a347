* noise grouping case, laid out like the noise bench's run deck
.temp 85
.include cells.spice

.subckt mba_xfmr pp pn pc sp sn sc
Lp1 pp xp1 200p
Rp1 xp1 pc 5
Lp2 pn xp2 200p
Rp2 xp2 pc 5
Ls1 sp xs1 200p
Rs1 xs1 sc 5
Ls2 sn xs2 200p
Rs2 xs2 sc 5
Kp1s1 Lp1 Ls1 0.2
Kp2s2 Lp2 Ls2 0.2
.ends mba_xfmr

.subckt mba_top inp inn outp outn bsel iref vcc vddl gnd
Xbias iref vcc gnd vtail vcasc vb1 cts1 cts2 mba_bias
Xcore inp inn p1p p1n s1p s1n p2p p2n outp outn vb1 vcasc vtail bsel vddl gnd mba_core
XT1 p1p p1n ctp1 s1p s1n cts1 mba_xfmr
XRctp1 vcc ctp1 gnd rppd w=10u l=3u
XT2 p2p p2n ctp2 outp outn cts2 mba_xfmr
XRctp2 vcc ctp2 gnd rppd w=20u l=0.89u
.ends mba_top

.subckt mixer_load inp inn vmix gnd
XQgp cp inp ep gnd npn13G2 Nx=2
XRep ep gnd gnd rppd w=6u l=0.5u
XRlp vmix cp gnd rppd w=2u l=0.5u
.ends mixer_load

Vcc vcc 0 {vdd}
Vddl vddl 0 {vddl}
Iref vcc iref 100u
Rirefsrc vcc iref 1meg
Vbsel bsel_drive 0 dc 0
Rbsel bsel_drive bsel 1k
Esrcp srcp 0 emf 0 0.5
Esrcn srcn 0 emf 0 -0.5
Rsrcp srcp inp 50
Rsrcn srcn inn 50
Xdut inp inn outp outn bsel iref vcc vddl 0 mba_top
Vmix vmix 0 {vdd}
Xmix outp outn vmix 0 mixer_load
Vemf emf 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
set band_l_level = "$&v(vddl)"
alter vbsel dc = 0
noise v(outp,outn) vemf lin 105 24g 50g
setplot previous
wrdata noise_h.dat inoise_spectrum
alter vbsel dc = $band_l_level
noise v(outp,outn) vemf lin 105 24g 50g
setplot previous
wrdata noise_l.dat inoise_spectrum
.endc
.end
