* ---------------------------------------------------------------------------
* model_cells.spice    behavioural conveyor and ideal parts
* ---------------------------------------------------------------------------
* Hand-written. The conveyor follows V_X = V_Y - rx I_X and I_Z = beta I_X,
* with rz from Z to VSS; ccii_rx, ccii_beta and ccii_rz are .params.

.subckt ccii Y X XS Z IB VDD VSS
ex    xi   VSS  Y    VSS  1
rx    xi   xm   {ccii_rx}
vsx   xm   X    0
fz    VSS  Z    vsx  {ccii_beta}
rz    Z    VSS  {ccii_rz}
rxs   XS   VSS  1t
rib   IB   VSS  100k
rvdd  VDD  VSS  1t
.ends

.subckt ideal_res A B r=1k
r1    A    B    {r}
.ends

.subckt ideal_cap A B c=1p
c1    A    B    {c}
.ends

.subckt ideal_isrc P N i=1u
i1    P    N    {i}
.ends
