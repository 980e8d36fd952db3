magic
tech sky130A
magscale 1 2
timestamp 1926592223
<< nwell >>
rect 2702 774 72062 7270
<< obsli1 >>
rect 0 0 73144 55992
<< obsm1 >>
rect 0 0 73144 55992
<< obsm2 >>
rect 0 0 73144 55992
<< metal3 >>
rect 0 7760 2090 7860
rect 0 2003 2807 2103
rect 3702 0 3902 200
rect 72262 0 72462 853
<< obsm3 >>
rect 0 7940 73144 55992
rect 2170 7680 73144 7940
rect 0 2183 73144 7680
rect 2887 1923 73144 2183
rect 0 933 73144 1923
rect 0 280 72182 933
rect 0 0 3622 280
rect 3982 0 72182 280
rect 72542 0 73144 933
<< metal4 >>
rect 0 4279 8324 4399
<< obsm4 >>
rect 0 4479 73144 55992
rect 8404 4199 73144 4479
rect 0 0 73144 4199
<< obsm5 >>
rect 0 0 73144 55992
<< labels >>
rlabel metal3 s 72262 0 72462 853 6 VDDA
port 1 nsew power bidirectional
rlabel metal3 s 3702 0 3902 200 6 VSS
port 2 nsew ground bidirectional
rlabel metal4 s 0 4279 8324 4399 6 IN
port 3 nsew signal bidirectional
rlabel metal3 s 0 7760 2090 7860 6 OUT
port 4 nsew signal bidirectional
rlabel metal3 s 0 2003 2807 2103 6 IBIAS
port 5 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 73144 55992
string LEFclass BLOCK
string LEFview TRUE
<< end >>
