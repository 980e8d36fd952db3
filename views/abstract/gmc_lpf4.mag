magic
tech sky130A
magscale 1 2
timestamp 2093270826
<< nwell >>
rect 2702 4859 50884 11355
<< obsli1 >>
rect 0 0 53417 60067
<< obsm1 >>
rect 0 0 53417 60067
<< obsm2 >>
rect 0 0 53417 60067
<< metal3 >>
rect 0 11845 2090 11945
rect 0 2003 12262 2103
rect 3702 0 3902 200
rect 52535 0 52735 4938
<< obsm3 >>
rect 0 12025 53417 60067
rect 2170 11765 53417 12025
rect 0 5018 53417 11765
rect 0 2183 52455 5018
rect 12342 1923 52455 2183
rect 0 280 52455 1923
rect 0 0 3622 280
rect 3982 0 52455 280
rect 52815 0 53417 5018
<< metal4 >>
rect 0 8364 8324 8484
<< obsm4 >>
rect 0 8564 53417 60067
rect 8404 8284 53417 8564
rect 0 0 53417 8284
<< obsm5 >>
rect 0 0 53417 60067
<< labels >>
rlabel metal3 s 52535 0 52735 4938 6 VDDA
port 1 nsew power bidirectional
rlabel metal3 s 3702 0 3902 200 6 VSS
port 2 nsew ground bidirectional
rlabel metal4 s 0 8364 8324 8484 6 IN
port 3 nsew signal bidirectional
rlabel metal3 s 0 11845 2090 11945 6 OUT
port 4 nsew signal bidirectional
rlabel metal3 s 0 2003 12262 2103 6 IBIAS
port 5 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 53417 60067
string LEFclass BLOCK
string LEFview TRUE
<< end >>
