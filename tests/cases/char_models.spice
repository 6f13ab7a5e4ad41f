* made-up level 1 devices for the char tests, not a process
* the kit netlist gives w and l in microns under scale=1e-6, as the real wrapper does

.lib tt
.option scale=1e-6

.model jeweller_nmos nmos level=1 vto=0.45 kp=250e-6 gamma=0.4 phi=0.8 lambda=0.1
+ tox=4.1e-9 cgso=2.5e-10 cgdo=2.5e-10 cgbo=1e-10
.model jeweller_pmos pmos level=1 vto=-0.45 kp=90e-6 gamma=0.4 phi=0.8 lambda=0.1
+ tox=4.1e-9 cgso=2.5e-10 cgdo=2.5e-10 cgbo=1e-10

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15
m0 d g s b jeweller_nmos w={w} l={l}
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8_hvt d g s b w=1 l=0.15
m0 d g s b jeweller_pmos w={w} l={l}
.ends sky130_fd_pr__pfet_01v8_hvt
.endl tt
