* Mikrobandamp bias reference loop, step response to a 5 % reference step
.include $ROOT/cells/mba_top.sp
.include $ROOT/benches/lib/mixer_load.sp

* SUPPLIES
Vcc vcc 0 {vdd}
Vddl vddl 0 {vddl}

* REFERENCE, 100 UA THEN 105 UA FROM 5 NS WITH A 20 PS EDGE
Iref vcc iref dc 100u pulse(100u 105u 5n 20p 20p 1 2)
Rirefsrc vcc iref 1meg
Cirefsrc iref 0 0.2p

* BAND SELECT
Vbsel bsel_drive 0 dc 0
Rbsel bsel_drive bsel 1k

* SOURCE AT REST, 100 OHM DIFFERENTIAL
Vemf emf 0 dc 0
Esrcp srcp 0 emf 0 0.5
Esrcn srcn 0 emf 0 -0.5
Rsrcp srcp inp 50
Rsrcn srcn inn 50

Xdut inp inn outp outn bsel iref vcc vddl 0 mba_top
Vmix vmix 0 {vdd}
Xmix outp outn vmix 0 mixer_load

.options method=gear
.control
set num_threads=1
save v(xdut.vtail)
tran 5p 40n 0 5p
let rail = v(xdut.vtail)

* A failed meas keeps the value it had, so every result starts from a mark
* that no measure can give and is checked before use.
let before = -1e30
let late = -1e30
let final = -1e30
let ripple = -1e30
meas tran before avg rail from=3n to=5n
meas tran late avg rail from=25n to=30n
meas tran final avg rail from=30n to=40n
meas tran ripple pp rail from=30n to=40n
set ok = 1
if before < -1e29 | late < -1e29 | final < -1e29 | ripple < -1e29
  echo "bias_loop: a level measure failed"
  set ok = 0
end

* FINAL CHANGE AND SETTLED CHECK
if $ok = 1
  let change = final - before
  if abs(change) < 1m
    echo "bias_loop: vtail moved by less than 1 mV"
    set ok = 0
  end
end
if $ok = 1
  let drift = abs(late - final)/abs(change)
  let wobble = ripple/abs(change)
  if drift > 0.01 | wobble > 0.02
    echo "bias_loop: vtail has not settled (drift $&drift, ripple $&wobble of the change)"
    set ok = 0
  end
end

* OVERSHOOT AND SETTLING TO 2 %
if $ok = 1
  let peak = -1e30
  if change > 0
    meas tran peak max rail from=5n to=40n
  else
    meas tran peak min rail from=5n to=40n
  end
  let error = abs(rail - final)/abs(change)
  let settled = -1e30
  meas tran settled when error=0.02 fall=last
  if peak < -1e29 | settled < -1e29
    echo "bias_loop: the peak or settling measure failed"
    set ok = 0
  end
end
if $ok = 1
  let overshoot = abs(100*(peak - final)/change)
  let settle = (settled - 5n)*1e9
  let step = 1000*abs(change)
  echo "overshoot_pct = $&overshoot"
  echo "settle_ns = $&settle"
  echo "vtail_step_mv = $&step"
end
.endc
.end
