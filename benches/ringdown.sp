* Mikrobandamp ring-down after supply, common-mode and differential kicks
.include $ROOT/cells/mba_top.sp
.include $ROOT/benches/lib/mixer_load.sp

* SUPPLIES WITH A 50 MV SUPPLY KICK AT 0.1 NS
Vcc vcc 0 dc {vdd} pulse({vdd} {vdd+0.05} 100p 5p 5p 10p 10)
Vddl vddl 0 {vddl}
Iref vcc iref 100u
Rirefsrc vcc iref 1meg
Cirefsrc iref 0 0.2p
Vbsel bsel_drive 0 dc 0
Rbsel bsel_drive bsel 1k

* SOURCE WITH A COMMON-MODE KICK AT 0.5 NS AND A DIFFERENTIAL ONE AT 0.9 NS
Vcmkick cmref 0 dc 0 pulse(0 0.1 500p 5p 5p 10p 10)
Vemf emf 0 dc 0 pulse(0 0.1 900p 5p 5p 10p 10)
Esrcp srcp cmref emf 0 0.5
Esrcn srcn cmref emf 0 -0.5
Rsrcp srcp inp 50
Rsrcn srcn inn 50

* OUTPUT KICKS, COMMON MODE AT 0.5 NS AND DIFFERENTIAL AT 1.3 NS
Ioutcmp 0 outp dc 0 pulse(0 1m 500p 5p 5p 10p 10)
Ioutcmn 0 outn dc 0 pulse(0 1m 500p 5p 5p 10p 10)
Ioutdm outn outp dc 0 pulse(0 1m 1300p 5p 5p 10p 10)

Xdut inp inn outp outn bsel iref vcc vddl 0 mba_top

* COIL MODEL
* Holds the coupling of the coil halves on a node, so that every run prints
* the coil model it ran.
Vcoil_half_k coil_half_k 0 dc {coil_half_k}
Vmix vmix 0 {vdd}
Xmix outp outn vmix 0 mixer_load

.options method=gear
.control
set num_threads=1
op
set band_l_level = "$&v(vddl)"
echo "coil_half_k = $&v(coil_half_k)"
set worst = 0
set second = 0

foreach band h l
  if $second = 1
    * An alter after a transient needs a reset first, or ngspice reads freed memory.
    reset
    alter vbsel dc = $band_l_level
  end
  set second = 1
  tran 0.25p 1.7n 0 0.25p
  * Ringing is taken from the slope, so slow bias recovery after a kick does not count.
  let dm = deriv(v(outp) - v(outn))
  let cm = deriv(v(outp) + v(outn))/2
  meas tran sup_early pp cm from=115p to=165p
  meas tran sup_late pp cm from=350p to=490p
  meas tran cmk_early pp cm from=515p to=565p
  meas tran cmk_late pp cm from=750p to=890p
  meas tran dmi_early pp dm from=915p to=965p
  meas tran dmi_late pp dm from=1150p to=1290p
  meas tran dmo_early pp dm from=1315p to=1365p
  meas tran dmo_late pp dm from=1550p to=1690p
  let decay_sup = sup_late/sup_early
  let decay_cmkick = cmk_late/cmk_early
  let decay_dmin = dmi_late/dmi_early
  let decay_dmout = dmo_late/dmo_early
  echo "decay_sup_$band = $&decay_sup"
  echo "decay_cmkick_$band = $&decay_cmkick"
  echo "decay_dmin_$band = $&decay_dmin"
  echo "decay_dmout_$band = $&decay_dmout"

  * A kick must move its mode by at least 1e7 V/s, else its ratio means nothing.
  foreach kick sup_early cmk_early dmi_early dmo_early
    if $kick < 1e7
      echo "ringdown: kick $kick left its mode unexcited in band $band"
      set worst = -1
    end
  end
  if $worst ge 0
    if decay_sup > $worst
      set worst = "$&decay_sup"
    end
  end
  if $worst ge 0
    if decay_cmkick > $worst
      set worst = "$&decay_cmkick"
    end
  end
  if $worst ge 0
    if decay_dmin > $worst
      set worst = "$&decay_dmin"
    end
  end
  if $worst ge 0
    if decay_dmout > $worst
      set worst = "$&decay_dmout"
    end
  end
end

if $worst ge 0
  echo "decay_ratio = $worst"
end
.endc
.end
