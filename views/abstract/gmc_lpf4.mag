magic
tech sky130A
magscale 1 2
timestamp 1458031938
<< nwell >>
rect 2702 4859 47330 11467
<< obsli1 >>
rect 0 0 49494 60199
<< obsm1 >>
rect 0 0 49494 60199
<< obsm2 >>
rect 0 0 49494 60199
<< metal3 >>
rect 0 11957 2090 12057
rect 0 2003 2807 2103
rect 3702 0 3902 200
rect 47530 0 47730 4938
<< obsm3 >>
rect 0 12137 49494 60199
rect 2170 11877 49494 12137
rect 0 5018 49494 11877
rect 0 2183 47450 5018
rect 2887 1923 47450 2183
rect 0 280 47450 1923
rect 0 0 3622 280
rect 3982 0 47450 280
rect 47810 0 49494 5018
<< metal4 >>
rect 0 8364 8324 8484
<< obsm4 >>
rect 0 8564 49494 60199
rect 8404 8284 49494 8564
rect 0 0 49494 8284
<< obsm5 >>
rect 0 0 49494 60199
<< labels >>
rlabel metal3 s 47530 0 47730 4938 6 VDDA
port 1 nsew power bidirectional
rlabel metal3 s 3702 0 3902 200 6 VSS
port 2 nsew ground bidirectional
rlabel metal4 s 0 8364 8324 8484 6 IN
port 3 nsew signal bidirectional
rlabel metal3 s 0 11957 2090 12057 6 OUT
port 4 nsew signal bidirectional
rlabel metal3 s 0 2003 2807 2103 6 IBIAS
port 5 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 49494 60199
string LEFclass BLOCK
string LEFview TRUE
<< end >>
