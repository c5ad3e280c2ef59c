# ------------------------------------------------------------------
# haylet_integ_b.tcl  Integrator B: R2 array
# ------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/haylet_integ_b.tcl
# It writes build/layout/haylet_integ_b.gds.

set haylet_cell       haylet_integ_b
set haylet_array_pins {inp inn outp outn gp gn}

# ------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------

set haylet_res_slots  {cs r2 cs r2 cs cs r2 cs r2 cs r2 cs}
set haylet_res_centre {csp csn}

set haylet_res_chains {
    r2p  inp  gn    top
    r2n  inn  gp    top
    csp  outp cms   bottom
    csn  outn cms   bottom
}

# Four spare places keep the output tracks where integrator A has them,
# below the zero resistors' links.
set haylet_res_tracks(top)    {avss r2p r2n csp csn gn gp cms}
set haylet_res_tracks(bottom) {avss r2p r2n csp csn spare spare spare spare shield1 outp outn shield2}

source [file join [file dirname [info script]] haylet_integrator.tcl]
