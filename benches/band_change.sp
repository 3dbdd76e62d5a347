* Mikrobandamp band change both ways, gain and output common mode until settled
.include $ROOT/cells/mba_top.sp
.include $ROOT/benches/lib/mixer_load.sp

* SUPPLIES AND REFERENCE
Vcc vcc 0 {vdd}
Vddl vddl 0 {vddl}
Iref vcc iref 100u
Rirefsrc vcc iref 1meg
Cirefsrc iref 0 0.2p

* BAND SELECT, H TO L AT 0.5 NS AND BACK AT 10.5 NS, 20 PS EDGES THROUGH 1 KOHM
Vbsel bsel_drive 0 pwl(0 0 0.5n 0 0.52n {vddl} 10.5n {vddl} 10.52n 0)
Rbsel bsel_drive bsel 1k

* SOURCE, -30 DBM AVAILABLE FROM 100 OHM AT 36 GHZ, INSIDE BOTH BANDS
Bemf emf 0 v = 28.3m*sin(2*pi*36g*time)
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
* The stage-2 tail node is named as in the extracted core.
save v(outp) v(outn) v(xdut.cts1) v(xdut.cts2) v(xdut.xcore.xstage2_ep)
tran 0.25p 20.5n 0 0.25p
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2
let tail = v(xdut.xcore.xstage2_ep)

* SETTLING
* Four periods a window. A change has settled at the end of the last window
* whose swing is more than 0.5 dB or whose mean common mode is more than 10 mV
* from the values of the last nanosecond before the next edge.
let window = 4/36g
set change = hl
foreach edge_ns 0.52 10.52
  let edge = $edge_ns*1e-9
  let stop = edge + 9.98e-9
  let final_start = stop - 9*window
  meas tran final_swing pp vout from=$&final_start to=$&stop
  meas tran final_cm avg vcm from=$&final_start to=$&stop
  meas tran cts1_final avg v(xdut.cts1) from=$&final_start to=$&stop
  meas tran cts2_final avg v(xdut.cts2) from=$&final_start to=$&stop
  meas tran tail_final avg tail from=$&final_start to=$&stop
  meas tran cm_low min vcm from=$&edge to=$&stop
  meas tran cm_high max vcm from=$&edge to=$&stop
  meas tran cts2_low min v(xdut.cts2) from=$&edge to=$&stop
  meas tran cts2_high max v(xdut.cts2) from=$&edge to=$&stop
  meas tran tail_low min tail from=$&edge to=$&stop
  let settled = 0
  let start = edge
  while start + window < final_start
    let finish = start + window
    meas tran swing pp vout from=$&start to=$&finish
    meas tran cm avg vcm from=$&start to=$&finish
    if abs(20*log10(swing/final_swing)) > 0.5
      let settled = finish - edge
    end
    if abs(cm - final_cm) > 0.01
      let settled = finish - edge
    end
    let start = finish
  end
  let settle_ns = settled*1e9
  let gain = 20*log10(final_swing/28.3m)
  let cm_dev = cm_high - final_cm
  if final_cm - cm_low > cm_dev
    let cm_dev = cm_low - final_cm
  end
  echo "band_change_{$change}_ns = $&settle_ns"
  echo "gain_after_{$change}_db = $&gain"
  echo "out_cm_after_{$change}_v = $&final_cm"
  echo "out_cm_excursion_{$change}_v = $&cm_dev"
  echo "cts1_after_{$change}_v = $&cts1_final"
  echo "cts2_after_{$change}_v = $&cts2_final"
  echo "cts2_low_{$change}_v = $&cts2_low"
  echo "cts2_high_{$change}_v = $&cts2_high"
  echo "stage2_tail_after_{$change}_v = $&tail_final"
  echo "stage2_tail_low_{$change}_v = $&tail_low"
  set change = lh
end
.endc
.end
