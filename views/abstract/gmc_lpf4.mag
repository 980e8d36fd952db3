magic
tech sky130A
magscale 1 2
timestamp 114850055
<< nwell >>
rect 2702 774 70042 7270
<< obsli1 >>
rect 0 0 71124 56002
<< obsm1 >>
rect 0 0 71124 56002
<< obsm2 >>
rect 0 0 71124 56002
<< metal3 >>
rect 0 7760 2090 7860
rect 0 2003 787 2103
rect 3702 0 3902 200
rect 70242 0 70442 853
<< obsm3 >>
rect 0 7940 71124 56002
rect 2170 7680 71124 7940
rect 0 2183 71124 7680
rect 867 1923 71124 2183
rect 0 933 71124 1923
rect 0 280 70162 933
rect 0 0 3622 280
rect 3982 0 70162 280
rect 70522 0 71124 933
<< metal4 >>
rect 0 4279 8324 4399
<< obsm4 >>
rect 0 4479 71124 56002
rect 8404 4199 71124 4479
rect 0 0 71124 4199
<< obsm5 >>
rect 0 0 71124 56002
<< labels >>
rlabel metal3 s 70242 0 70442 853 6 VDDA
port 1 nsew power bidirectional
rlabel metal3 s 3702 0 3902 200 6 VSS
port 2 nsew ground bidirectional
rlabel metal4 s 0 4279 8324 4399 6 IN
port 3 nsew signal bidirectional
rlabel metal3 s 0 7760 2090 7860 6 OUT
port 4 nsew signal bidirectional
rlabel metal3 s 0 2003 787 2103 6 IBIAS
port 5 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 71124 56002
string LEFclass BLOCK
string LEFview TRUE
<< end >>
