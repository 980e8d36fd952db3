# ----------------------------------------------------------------------
# params.test  Refused parameter dicts of pair and guardring
# ----------------------------------------------------------------------

source [file join $root tests helpers.tcl]

# ---- Pair: keys ------------------------------------------------------------------------

test pair-unknown-key {an unknown key is refused} -body {
    refused pair [pair_dict colour blue] colour blue
} -result ok

test pair-missing-key {a missing key is refused} -body {
    refused pair [dict remove [pair_dict] w] w {}
} -result ok

test pair-not-a-dict {an odd word count is not a dict} -body {
    set dir [fresh_build notdict]
    list [catch {wlk::pair {cell pair_test kit}} msg] [string match "*not a dict*" $msg] [files_under $dir]
} -result {1 1 {}}

test pair-nwell-net-outside-dnw {nwell_net is unknown outside a dnw ring} -body {
    refused pair [pair_dict nwell_net S] nwell_net S
} -result ok

test pair-dnw-needs-nwell-net {a dnw ring needs nwell_net} -body {
    refused pair [pair_dict ring dnw net S] nwell_net {}
} -result ok

# ---- Pair: grid and ranges ---------------------------------------------------------------

test pair-w-off-grid {W off the 5 nm grid} -body {
    refused pair [pair_dict w 2.002] w 2.002
} -result ok

test pair-l-off-grid {L off the 5 nm grid} -body {
    refused pair [pair_dict l 1.0001] l 1.0001
} -result ok

test pair-w-below {W one grid step below 0.42 um} -body {
    refused pair [pair_dict w 0.415] w 0.415
} -result ok

test pair-w-above {W one grid step above 100 um} -body {
    refused pair [pair_dict w 100.005] w 100.005
} -result ok

test pair-l-below {L one grid step below 0.5 um} -body {
    refused pair [pair_dict l 0.495] l 0.495
} -result ok

test pair-l-above {L one grid step above 20 um} -body {
    refused pair [pair_dict l 20.005] l 20.005
} -result ok

test pair-w-not-number {W that is not a number} -body {
    refused pair [pair_dict w wide] w wide
} -result ok

# ---- Pair: fingers, rings, kit ------------------------------------------------------------

test pair-odd-fingers {an odd finger count cannot be common centroid} -body {
    refused pair [pair_dict nf 3] nf 3
} -result ok

test pair-fingers-not-whole {a finger count that is not a whole number} -body {
    refused pair [pair_dict nf 2.5] nf 2.5
} -result ok

test pair-fingers-octal {a leading zero is not read as octal} -body {
    refused pair [pair_dict nf 010] nf 010
} -result ok

test pair-no-dummy {at least one dummy at each end} -body {
    refused pair [pair_dict dummies 0] dummies 0
} -result ok

test pair-unknown-ring {an unknown ring type} -body {
    refused pair [pair_dict ring pwell] ring pwell
} -result ok

test pair-nfet-in-ntap {an nfet cannot stand in an n-tap ring} -body {
    refused pair [pair_dict ring ntap] ring ntap
} -result ok

test pair-pfet-in-ptap {a pfet cannot stand in a p-tap ring} -body {
    refused pair [pair_dict type pfet] ring ptap
} -result ok

test pair-ring-on-drain {the ring net cannot be a drain} -body {
    refused pair [pair_dict net DA] net DA
} -result ok

test pair-unknown-kit {a kit that is not on this machine} -body {
    refused pair [pair_dict kit nokit] kit nokit
} -result ok

test pair-bad-cell-name {a cell name with a slash} -body {
    refused pair [pair_dict cell pair/x] cell pair/x
} -result ok

test pair-bad-net-name {a net name with a space} -body {
    refused pair [pair_dict net {V SS}] net {V SS}
} -result ok

# ---- Guardring -------------------------------------------------------------------------------

test ring-unknown-type {an unknown ring type} -body {
    refused guardring [ring_dict ring nwell] ring nwell
} -result ok

test ring-unknown-key {an unknown key} -body {
    refused guardring [ring_dict nf 2] nf 2
} -result ok

test ring-missing-key {a missing key} -body {
    refused guardring [dict remove [ring_dict] box] box {}
} -result ok

test ring-box-off-grid {an inner box corner off the grid} -body {
    refused guardring [ring_dict box {0 0 4.001 3}] box 4.001
} -result ok

test ring-box-inverted {an inner box with x1 above x2} -body {
    refused guardring [ring_dict box {4 0 0 3}] box {4 0 0 3}
} -result ok

test ring-box-three {an inner box of three numbers} -body {
    refused guardring [ring_dict box {0 0 4}] box {0 0 4}
} -result ok

test ring-width-below {a tap width one grid step below 0.41 um} -body {
    refused guardring [ring_dict width 0.405] width 0.405
} -result ok

test ring-unknown-kit {a kit that is not on this machine} -body {
    refused guardring [ring_dict kit nokit] kit nokit
} -result ok

# ---- Lists of counts ------------------------------------------------------------------

test params-counts-kind {a counts key takes a list of whole numbers in range, naming a bad one} -body {
    set spec {{n counts {1 8}}}
    list [catch {wlk::check_params t $spec {n {2 4 8}}}] \
         [catch {wlk::check_params t $spec {n {2 9}}} m1] $m1 \
         [catch {wlk::check_params t $spec {n {2 x}}} m2] $m2 \
         [catch {wlk::check_params t $spec {n {}}}]
} -result {0 1 {t: key 'n' value '9' is outside 1 to 8} 1 {t: key 'n' value 'x' is not a whole number} 1}

test params-number-kind {a number key takes a real in range, and refuses one just past either end} -body {
    set spec {{i number {1e-9 1e-6}}}
    list [catch {wlk::check_params t $spec {i 1e-8}}] \
         [catch {wlk::check_params t $spec {i 1e-6}}] \
         [catch {wlk::check_params t $spec {i 1.001e-6}} m1] $m1 \
         [catch {wlk::check_params t $spec {i 0.999e-9}}] \
         [catch {wlk::check_params t $spec {i ten}} m2] $m2
} -result {0 0 1 {t: key 'i' value '1.001e-6' is outside 1e-9 to 1e-6} 1 1 {t: key 'i' value 'ten' is not a number}}

# ---- Parameter files ------------------------------------------------------------------

proc params_text {name text} {
    set path [file join [fresh_build paramsfile] $name.dict]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

test params-file-read {a parameter file reads as a dict without its comment lines} -body {
    wlk::read_params [params_text good "# banner\nprimitive pair\n  # indented comment\ncell good\nratio {4 4}\n"]
} -result "primitive pair\ncell good\nratio {4 4}\n\n"

test params-file-garbled {a file that is not a dict is refused with its path} -body {
    set path [params_text garbled "primitive pair\ncell\n"]
    list [catch {wlk::read_params $path} msg] [string match "*garbled.dict: not a parameter dict" $msg]
} -result {1 1}

test params-file-missing {a missing file is an error} -body {
    catch {wlk::read_params [file join $::root tests cases no_such.dict]}
} -result 1
