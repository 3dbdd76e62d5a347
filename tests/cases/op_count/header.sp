* op count case
.lib kit.lib hbt_typ
.lib kit.lib res_typ
.lib kit.lib cap_typ
.temp 27
.param vdd=2.5 vddl=1.2
