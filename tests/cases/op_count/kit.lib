* Stand-in for the kit libraries: the cells that the op bench and its harness
* place, with the element lines, model names and Nx scaling of the real ones
* and none of their physics.

.lib hbt_typ
.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1
.model npn13G2_NX_vbic npn level=9 ikf='0.009*(Nx*0.25)'
Rsub s1 bn R='300+100*Nx'
Rt t 0 R=1e9
.ends npn13G2
.endl hbt_typ

.lib res_typ
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 b=0
R1 1 2 r={260*l/w}
.ends rppd
.endl res_typ

.lib cap_typ
.subckt cap_cmim plus minus
.param w=1e-6 l=1e-6
C1 plus minus c={1.5e-3*w*l}
.ends cap_cmim
.endl cap_typ
