proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc unrect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    erase $layer
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.1um 0 0 0 c $layer
}

# Ring device centred on the origin: one 0.38 um drain with a single
# contact, four L 0.3 um gates on its sides and a source arm beyond each
# gate. The kit's rule Gat.f forbids a gate that is not a rectangle, so the
# poly ring crosses diffusion only on the four arms and its corners lie on
# field oxide. The poly hole is 0.07 um larger than the drain on every side
# (Gat.d), which gives the drain four short stubs.
# Pins: drain on Metal2 at the centre, gate on Metal2 at (-0.41, 0.41),
# source on a Metal1 ring open at the top-left corner.
proc ring_device {kind} {
    if {$kind eq "nmos"} {
        lassign {ndiff ndc} diff cont
    } else {
        lassign {pdiff pdc} diff cont
    }

    # DIFFUSION AND GATE
    rect $diff -0.19 -0.90 0.19 0.90
    rect $diff -0.90 -0.19 0.90 0.19
    rect poly -0.56 -0.56 0.56 -0.26
    rect poly -0.56 0.26 0.56 0.56
    rect poly -0.56 -0.26 -0.26 0.26
    rect poly 0.26 -0.26 0.56 0.26

    # CONTACTS
    rect $cont -0.08 -0.08 0.08 0.08
    foreach {x y} {0.75 0 -0.75 0 0 0.75 0 -0.75} {
        rect $cont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    }
    rect pc -0.49 0.33 -0.33 0.49

    # SOURCE METAL1
    rect m1 -0.08 0.62 0.88 0.88
    rect m1 0.62 -0.88 0.88 0.88
    rect m1 -0.88 -0.88 0.88 -0.62
    rect m1 -0.88 -0.88 -0.62 0.08

    # DRAIN AND GATE UP TO METAL2
    rect m1 -0.105 -0.32 0.105 0.145
    rect via1 -0.10 -0.10 0.10 0.10
    rect m1 -0.56 0.26 -0.26 0.56
    rect via1 -0.51 0.31 -0.31 0.51
}
