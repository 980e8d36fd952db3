magic
tech sky130A
magscale 1 2
timestamp 1550526073
<< nwell >>
rect 2702 4859 50884 11135
<< obsli1 >>
rect 0 0 53417 59847
<< obsm1 >>
rect 0 0 53417 59847
<< obsm2 >>
rect 0 0 53417 59847
<< metal3 >>
rect 0 11625 2090 11725
rect 0 2003 12262 2103
rect 3702 0 3902 200
rect 52535 0 52735 4938
<< obsm3 >>
rect 0 11805 53417 59847
rect 2170 11545 53417 11805
rect 0 5018 53417 11545
rect 0 2183 52455 5018
rect 12342 1923 52455 2183
rect 0 280 52455 1923
rect 0 0 3622 280
rect 3982 0 52455 280
rect 52815 0 53417 5018
<< metal4 >>
rect 0 8144 8324 8264
<< obsm4 >>
rect 0 8344 53417 59847
rect 8404 8064 53417 8344
rect 0 0 53417 8064
<< obsm5 >>
rect 0 0 53417 59847
<< labels >>
rlabel metal3 s 52535 0 52735 4938 6 VDDA
port 1 nsew power bidirectional
rlabel metal3 s 3702 0 3902 200 6 VSS
port 2 nsew ground bidirectional
rlabel metal4 s 0 8144 8324 8264 6 IN
port 3 nsew signal bidirectional
rlabel metal3 s 0 11625 2090 11725 6 OUT
port 4 nsew signal bidirectional
rlabel metal3 s 0 2003 12262 2103 6 IBIAS
port 5 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 53417 59847
string LEFclass BLOCK
string LEFview TRUE
<< end >>
