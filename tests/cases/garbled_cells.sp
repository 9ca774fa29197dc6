* cell netlist cut off before the end of its subcircuit
.subckt PM_INVx1_ASAP7_75t_R%A vss 4 2
r1 4 2 10.0
.ends

.subckt INVx1_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_INVx1_ASAP7_75t_R%A vss A N_M0_g PM_INVx1_ASAP7_75t_R%A
