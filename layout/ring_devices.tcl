source [file join [file dirname [info script]] ring.tcl]
set out build/layout
file mkdir $out

# RING NMOS WITH A SUBSTRATE TIE
load ring_nmos_test
ring_device nmos
rect m2 -0.10 -1.20 0.10 0.15
rect m2 -0.51 0.26 -0.31 1.20
rect psd -0.80 -1.70 0.80 -1.34
rect psc -0.60 -1.60 0.60 -1.44
rect m1 -0.65 -1.62 0.65 -1.42
pin d m2 0 -1.0
pin g m2 -0.41 1.0
pin s m1 0.75 0
pin b m1 0 -1.52

# RING PMOS WITH A WELL TIE
load ring_pmos_test
ring_device pmos
rect nwell -1.30 -1.30 1.30 2.05
rect m2 -0.10 -1.20 0.10 0.15
rect m2 -0.51 0.26 -0.31 1.20
rect nsd -0.80 1.34 0.80 1.70
rect nsc -0.60 1.44 0.60 1.60
rect m1 -0.65 1.42 0.65 1.62
pin d m2 0 -1.0
pin g m2 -0.41 1.0
pin s m1 0.75 0
pin b m1 0 1.52

# ANNULAR RINGS FOR EXTRACTION ONLY
# A continuous poly ring over diffusion breaks the kit's rule Gat.f, so these
# two cells are never placed. They record the width that Magic gives an
# annular gate, with the gate left unstrapped and with a poly strap that
# crosses the source.
foreach cell {annular_nmos annular_bridge_nmos} {
    load $cell
    rect ndiff -0.83 -0.83 0.83 0.83
    rect nfet -0.49 -0.49 0.49 0.49
    unrect nfet -0.19 -0.19 0.19 0.19
    rect ndiff -0.19 -0.19 0.19 0.19
    rect ndc -0.08 -0.08 0.08 0.08
    rect ndc 0.60 -0.08 0.76 0.08
    pin d ndc 0 0
    pin s ndc 0.68 0
}
load annular_nmos
pin g nfet 0 0.34
load annular_bridge_nmos
rect poly -0.10 0.49 0.10 1.25
rect nfet -0.10 0.49 0.10 0.83
rect poly -0.15 0.95 0.15 1.25
rect pc -0.08 1.02 0.08 1.18
rect m1 -0.13 1.02 0.13 1.18
pin g m1 0 1.1

# WRITE AND EXTRACT
# Capacitance only: Magic extracts no inductance, and the ring's wiring
# resistance is well under an ohm.
foreach cell {ring_nmos_test ring_pmos_test annular_nmos annular_bridge_nmos} {
    load $cell
    if {[string match ring_* $cell]} {
        gds write $out/$cell.gds
    }
    extract path $out
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -p $out -o $out/$cell.spice
}
quit -noprompt
