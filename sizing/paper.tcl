# ----------------------------------------------------------------------
# paper.tcl  Tuning equations of the 2gm-C reference paper
# ----------------------------------------------------------------------
# Equations (1), (2), (8), (15), (18) and (20) of "Micropower Low-Pass
# Filter for Medical Electronics Devices Application". Units are SI
# (S, F, Hz, Ohm, A); temperatures are in deg C.

namespace eval sizing {
    variable k_over_q 8.617333262e-5
    variable pi       3.14159265358979
}

# ---- Arguments -------------------------------------------------------------------

proc sizing::number {who name value} {
    if {![string is double -strict $value]} {
        error "sizing::$who: $name '$value' is not a number"
    }
    return $value
}

proc sizing::positive {who name value} {
    sizing::number $who $name $value
    if {$value <= 0} {
        error "sizing::$who: $name '$value' must be positive"
    }
    return $value
}

proc sizing::stages {who value} {
    if {![string is integer -strict $value] || $value < 1} {
        error "sizing::$who: N '$value' must be a whole number of stages, 1 or more"
    }
    return $value
}

# ---- Thermal voltage ---------------------------------------------------------------

proc sizing::phi_t {temp} {
    variable k_over_q
    sizing::number phi_t temp $temp
    if {$temp <= -273.15} { error "sizing::phi_t: temp '$temp' is below absolute zero" }
    return [expr {$k_over_q * ($temp + 273.15)}]
}

# ---- Single stage ------------------------------------------------------------------

# Equation (2): R = 1/gm1 + 1/gm2.
proc sizing::r_gm {gm1 gm2} {
    sizing::positive r_gm gm1 $gm1
    sizing::positive r_gm gm2 $gm2
    return [expr {1.0 / $gm1 + 1.0 / $gm2}]
}

# Equation (1): f = 1 / (2 pi R C).
proc sizing::pole_gm {gm1 gm2 c} {
    variable pi
    sizing::positive pole_gm c $c
    return [expr {1.0 / (2 * $pi * [sizing::r_gm $gm1 $gm2] * $c)}]
}

# Equation (8): f = I / (2 pi phi_t (nN + nP) C).
proc sizing::pole_weak {i nn np c temp} {
    variable pi
    foreach name {i nn np c} { sizing::positive pole_weak $name [set $name] }
    return [expr {$i / (2 * $pi * [sizing::phi_t $temp] * ($nn + $np) * $c)}]
}

# ---- N stages ------------------------------------------------------------------------

# Equation (15): the factor sqrt(2^(1/N) - 1) of N equal poles.
proc sizing::factor {n} {
    sizing::stages factor $n
    return [expr {sqrt(pow(2.0, 1.0 / $n) - 1.0)}]
}

# Equation (15) with K / (2 pi) = f1, the pole of one stage.
proc sizing::cascade {f1 n} {
    sizing::positive cascade f1 $f1
    return [expr {$f1 * [sizing::factor $n]}]
}

# Equation (20): R of each of N stages for a corner f with C per stage.
proc sizing::r_corner {f n c} {
    variable pi
    sizing::positive r_corner f $f
    sizing::positive r_corner c $c
    return [expr {[sizing::factor $n] / (2 * $pi * $f * $c)}]
}

# Equation (18): the tuning current I = phi_t (nN + nP) / R.
proc sizing::tuning_current {r nn np temp} {
    foreach name {r nn np} { sizing::positive tuning_current $name [set $name] }
    return [expr {[sizing::phi_t $temp] * ($nn + $np) / $r}]
}
