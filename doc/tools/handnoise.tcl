# Hand noise model of the TIA

namespace eval handnoise {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable pi [expr {acos(-1)}]

    # Personick integrals for NRZ into a raised-cosine output
    variable i2 0.56
    variable i3 0.087
}

# Return the input-referred noise of an inverter TIA as a dict of rms currents
# in A: channel, feedback, dark and total. The white terms are weighted by
# I2 B and the channel noise, which rises with (2 pi C_T f)^2 at the input, by
# I3 B^3.
proc handnoise::terms {gm ct rf idark bitrate gamma kelvin} {
    variable boltzmann
    variable charge
    variable pi
    variable i2
    variable i3
    foreach {name value} [list g_m $gm C_T $ct R_F $rf B $bitrate gamma $gamma T $kelvin] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name must be a positive number, got '$value'"
        }
    }
    if {![string is double -strict $idark] || $idark < 0} {
        error "I_dark must be a number of at least 0, got '$idark'"
    }
    set fourkt [expr {4.0 * $boltzmann * $kelvin}]
    set channel [expr {$fourkt * $gamma / $gm * pow(2.0 * $pi * $ct, 2) * $i3 * pow($bitrate, 3)}]
    set feedback [expr {$fourkt / $rf * $i2 * $bitrate}]
    set dark [expr {2.0 * $charge * $idark * $i2 * $bitrate}]
    return [dict create channel [expr {sqrt($channel)}] feedback [expr {sqrt($feedback)}] \
        dark [expr {sqrt($dark)}] total [expr {sqrt($channel + $feedback + $dark)}]]
}

# Return the peak-to-peak sensitivity of NRZ with equal noise on both levels
proc handnoise::sensitivity {rms q} {
    if {![string is double -strict $rms] || $rms <= 0} {
        error "rms noise must be a positive number, got '$rms'"
    }
    return [expr {2.0 * $q * $rms}]
}
