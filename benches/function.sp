* Mikrobandamp whole-circuit function, band H at 40 GHz then band L at 32 GHz
.include $ROOT/cells/mba_top.sp
.include $ROOT/benches/lib/mixer_load.sp

* SUPPLIES AND REFERENCE
Vcc vcc 0 {vdd}
Vddl vddl 0 {vddl}
Iref vcc iref 100u
Rirefsrc vcc iref 1meg
Cirefsrc iref 0 0.2p

* BAND SELECT, LOW UNTIL 2 NS, THEN HIGH WITH A 20 PS EDGE THROUGH 1 KOHM
Vbsel bsel_drive 0 pwl(0 0 2n 0 2.02n {vddl})
Rbsel bsel_drive bsel 1k

* SOURCE, -30 DBM AVAILABLE FROM 100 OHM, 40 GHZ THEN 32 GHZ FROM 2 NS
Bemf emf 0 v = 28.3m*(time < 2n ? sin(2*pi*40g*time) : sin(2*pi*32g*time))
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
tran 0.25p 4n 0 0.25p
let vout = v(outp) - v(outn)
meas tran out_h pp vout from=1.3n to=1.9n
meas tran out_l pp vout from=3.3n to=3.9n
let gain_h = db(out_h/28.3m)
let gain_l = db(out_l/28.3m)
echo "gain_h_db = $&gain_h"
echo "gain_l_db = $&gain_l"
if gain_h < gain_l
  echo "gain_min_db = $&gain_h"
else
  echo "gain_min_db = $&gain_l"
end

* BAND CHANGE
* The first 0.1 ns window after the bsel edge whose swing is within 1 dB of the
* settled band-L swing. Its end, from the edge, is the band-change time.
let settle_ns = 0
foreach start 2.02 2.12 2.22 2.32 2.42 2.52 2.62 2.72 2.82 2.92 3.02 3.12 3.22
  if settle_ns = 0
    let window_start = $start*1e-9
    let window_end = window_start + 0.1e-9
    meas tran swing pp vout from=$&window_start to=$&window_end
    if swing > out_l*0.891
      if swing < out_l*1.122
        let settle_ns = window_end*1e9 - 2.02
      end
    end
  end
end
if settle_ns = 0
  echo "band change did not settle within 1.3 ns"
else
  echo "band_change_ns = $&settle_ns"
end
.endc
.end
