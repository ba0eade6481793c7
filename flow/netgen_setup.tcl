# netgen setup of the project: the kit's sky130A_setup.tcl ($env(SETUP)), then a tighter
# tolerance on the sizes of the precision poly resistors and the MiM capacitors, and the
# resistors compared piece by piece.
#
# The kit compares w and l of these devices within 1 % (`property ... tolerance {l 0.01}
# {w 0.01}`, a relative difference). No legal MiM capacitor is narrower than 1 um (capm.1),
# so 1 % of it is two grids or more, and a resistor longer than 0.5 um hides a one-grid (5 nm)
# error the same way: LVS would pass a capacitor or resistor drawn one grid off. Here the
# tolerance is 1e-5, so a one-grid error shows as a property error on any device up to 500 um
# (1e-4 stopped at 50 um, short of testres's l_r0 and l_r1, which go to 100 um);
# both netlists give these sizes exactly (Magic reads them off the 5 nm grid, the generator
# writes them from the same integers), so equal sizes stay equal. The transistors the project
# draws get the same: 1 % of the bit cell's 0.84 um pull-down is 8.4 nm, which hid a one-grid
# width error; their gates are rectangles on the grid, extracted exactly.
source $env(SETUP)

# relative tolerance on w and l: one grid (5 nm) over the longest size a block may draw
set tol 0.00001

# the fixed-width resistors have no w (their name carries it)
set sizes {}
foreach kind {high xhigh} {
    foreach w {0p35 0p69 1p41 2p85 5p73} {
        lappend sizes sky130_fd_pr__res_${kind}_po_$w [list [list l $tol]]
    }
    lappend sizes sky130_fd_pr__res_${kind}_po [list [list l $tol] [list w $tol]]
}
lappend sizes sky130_fd_pr__cap_mim_m3_1 [list [list l $tol] [list w $tol]]
lappend sizes sky130_fd_pr__cap_mim_m3_2 [list [list l $tol] [list w $tol]]
foreach t {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt pfet_01v8_hvt} {
    lappend sizes sky130_fd_pr__$t [list [list l $tol] [list w $tol]]
}

foreach {dev tols} $sizes {
    foreach c {1 2} {
        if {[lsearch [set cells$c] $dev] >= 0} {
            property "-circuit$c $dev" tolerance {*}$tols
        }
    }
}

# precision resistors compared one by one, never merged in series first: merged, the detector's
# ladder compares RT as one 928 um resistor, where a piece drawn one grid long hides inside the
# tolerance above (and the ratio of its pieces is what the ladder is)
foreach kind {high xhigh} {
    foreach w {0p35 0p69 1p41 2p85 5p73 {}} {
        set dev [string trimright sky130_fd_pr__res_${kind}_po_$w _]
        foreach c {1 2} {
            if {[lsearch [set cells$c] $dev] >= 0} {
                property "-circuit$c $dev" series disable
            }
        }
    }
}
