* Mikrobandamp four-port S-parameters for mixed-mode stability
.include $ROOT/cells/mba_top.sp

* SUPPLIES, REFERENCE AND BAND SELECT
Vcc vcc 0 {vdd}
Vddl vddl 0 {vddl}
Iref vcc iref 100u
Rirefsrc vcc iref 1meg
Cirefsrc iref 0 0.2p
Vbsel bsel_drive 0 dc 0
Rbsel bsel_drive bsel 1k

* PORTS
* The input is AC-coupled inside the IP. The output ports are moved to the
* output's own DC level before the sweep, so they draw no current.
Vport1 inp 0 dc 0 ac 1 portnum 1 z0 50
Vport2 inn 0 dc 0 ac 1 portnum 2 z0 50
Vport3 outp 0 dc 1.4 ac 1 portnum 3 z0 50
Vport4 outn 0 dc 1.4 ac 1 portnum 4 z0 50

Xdut inp inn outp outn bsel iref vcc vddl 0 mba_top

* COIL MODEL
* Holds the coupling of the coil halves on a node, so that every run prints
* the coil model it ran.
Vcoil_half_k coil_half_k 0 dc {coil_half_k}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
set band_l_level = "$&v(vddl)"
echo "coil_half_k = $&v(coil_half_k)"

set second = 0
foreach band h l
  if $second = 1
    alter vbsel dc = $band_l_level
  end
  set second = 1

  * Two operating points give the output's own level, where the ports draw nothing.
  alter vport3 dc = 1.3
  alter vport4 dc = 1.3
  op
  set out_low = "$&v(outp)"
  alter vport3 dc = 1.6
  alter vport4 dc = 1.6
  op
  let slope = (v(outp) - $out_low)/0.3
  let out_free = (v(outp) - slope*1.6)/(1 - slope)
  set level = "$&out_free"
  alter vport3 dc = $level
  alter vport4 dc = $level
  op
  echo "out_cm_free_{$band}_v = $level"
  echo "out_cm_ports_{$band}_v = $&v(outp)"
  * The rows take mu from 1 to 100 GHz. The sweep runs on to 200 GHz for the
  * stability record, where the band-H differential mu is still falling.
  sp lin 800 1g 200.75g
  wrdata sp_{$band}.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
end
.endc
.end
