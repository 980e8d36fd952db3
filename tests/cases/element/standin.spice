* pseudores_afe, stand-in for sign-off's extraction of the element pair
* Written by hand before the drawn cell: two 1 um by 10 um devices with
* their gates on their drains and the shared node between them, the
* junctions as a contacted 0.29 um end diffusion gives them.
.subckt pseudores_afe A B WELL VSS
X0 A A mid WELL sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X1 B B mid WELL sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
C0 mid VSS 0.21f
C1 A VSS 0.35f
C2 B VSS 0.35f
.ends
