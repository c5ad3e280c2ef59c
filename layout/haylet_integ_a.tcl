# ------------------------------------------------------------------
# haylet_integ_a.tcl  Integrator A: R1, R3 and RQ arrays
# ------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/haylet_integ_a.tcl
# It writes build/layout/haylet_integ_a.gds.

set haylet_cell       haylet_integ_a
set haylet_array_pins {inp inn fbp fbn outp outn gp gn}

# ------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------

set haylet_res_slots  {cs r1 r3 cs rq r1 cs r3 r1 cs rq r3 cs r1 r3 cs rq r1 cs r3}
set haylet_res_centre {csp rqp rqn csn}

set haylet_res_chains {
    r1p  inp  gn    top
    r1n  inn  gp    top
    r3p  fbp  gn    top
    r3n  fbn  gp    top
    rqp  outp gn    bottom
    rqn  outn gp    bottom
    csp  outp cms   bottom
    csn  outn cms   bottom
}

# The output tracks lie between two avss shields, and the bottom pitch
# keeps them below the zero resistors' links.
set haylet_res_tracks(top)    {avss r1p r1n r3p r3n rqp rqn csp csn gn gp cms}
set haylet_res_tracks(bottom) {avss r1p r1n r3p r3n rqp rqn csp csn shield1 outp outn shield2}

source [file join [file dirname [info script]] haylet_integrator.tcl]
