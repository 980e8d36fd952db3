magic
tech sky130A
magscale 1 2
timestamp 1934148727
<< nwell >>
rect 682 682 40852 13415
<< obsli1 >>
rect 0 0 43522 36183
<< obsm1 >>
rect 0 0 43522 36183
<< obsm2 >>
rect 0 0 43522 36183
<< metal3 >>
rect 0 8818 853 8918
rect 0 8618 953 8718
rect 28790 6123 43522 6223
rect 0 1312 853 1412
rect 10724 0 10924 200
rect 20767 0 20967 761
<< obsm3 >>
rect 0 8998 43522 36183
rect 933 8798 43522 8998
rect 1033 8538 43522 8798
rect 0 6303 43522 8538
rect 0 6043 28710 6303
rect 0 1492 43522 6043
rect 933 1232 43522 1492
rect 0 841 43522 1232
rect 0 280 20687 841
rect 0 0 10644 280
rect 11004 0 20687 280
rect 21047 0 43522 841
<< obsm4 >>
rect 0 0 43522 36183
<< obsm5 >>
rect 0 0 43522 36183
<< labels >>
rlabel metal3 s 20767 0 20967 761 6 VDDA
port 1 nsew power bidirectional
rlabel metal3 s 10724 0 10924 200 6 VSS
port 2 nsew ground bidirectional
rlabel metal3 s 0 8618 953 8718 6 INP
port 3 nsew signal bidirectional
rlabel metal3 s 0 8818 853 8918 6 INN
port 4 nsew signal bidirectional
rlabel metal3 s 28790 6123 43522 6223 6 OUT
port 5 nsew signal bidirectional
rlabel metal3 s 0 1312 853 1412 6 IBIAS
port 6 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 43522 36183
string LEFclass BLOCK
string LEFview TRUE
<< end >>
