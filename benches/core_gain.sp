* Mikrobandamp core band-centre gain, drawn core with its transformers, bias and mixer load
.include $ROOT/cells/mba_bias.sp
.include $ROOT/cells/mba_top.sp
.include $ROOT/benches/lib/mixer_load.sp
.include $ROOT/benches/lib/harness.sp

Vemf emf 0 dc 0 ac 1

.control
set num_threads=1
op
set band_l_level = "$&v(vddl)"

* BAND CENTRES
alter vbsel dc = 0
ac lin 9 36g 44g
let gain = db(v(outp,outn)/0.5)
meas ac gain_h find gain at=40g
set value_h = "$&gain_h"
alter vbsel dc = $band_l_level
ac lin 9 28g 36g
let gain = db(v(outp,outn)/0.5)
meas ac gain_l find gain at=32g

let lower = gain_l
if $value_h < gain_l
  let lower = $value_h
end
echo "gain_c_h_db = $value_h"
echo "gain_c_l_db = $&gain_l"
echo "gain_c_min_db = $&lower"
.endc
.end
