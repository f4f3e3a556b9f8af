# ---------------------------------------------------------------------------
# bitcell_array.tcl  draws the 6T bitcell and the 16 by 16 array in Magic
# ---------------------------------------------------------------------------
#
# Run from the project's root (make layout does):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/bitcell_array.tcl
# It writes build/layout/bitcell_array.gds, flat, and the .mag cells beside it.
#
# The six devices come from the kit's generators, sized as circuit/bitcell.spice.
# The rest is drawn under the ordinary logic rules. A cell is W by H um, centred
# on x = 0, with its bitline edge at y = 0 and its supply edge at y = H:
#
#   y = H    vdd rail (li and m1), pull-up sources, n-tap    shared with the row above
#            pull-ups uq (left) and uqb (right), gates across, drains below
#            qb and q poly contacts, reached over the other gate in li
#            pull-downs dq and dqb, gates upright, sharing the vss contact
#            vss rail (m1), p-tap
#            wordline poly across the row, strapped to the m1 wordline in each cell
#   y = 0    bitline contacts of the access devices             shared with the row below
#
# bl, vss, blb and vdd run upright in m2. Odd rows are mirrored, so each edge
# is shared by two rows. The devices are upright in the generators' frame:
# gate along y. Access and pull-up devices are turned a quarter, gate along x.

set W    2.50         ;# column pitch
set H    3.23         ;# row pitch
set XA   0.60         ;# access device centres at x = -XA (bl side) and +XA (blb side)
set YA   0.22         ;# access device centre, contact on the edge
set XD   0.22         ;# pull-down centres at x = -XD and +XD, sharing the vss contact
set YD   1.275        ;# pull-down centre
set XP   0.58         ;# pull-up centres at x = -XP and +XP
set YQ   1.97         ;# q poly contact, on the right gate
set YQB  2.32         ;# qb poly contact, on the left gate
set YNW  2.24         ;# lower edge of the n-well
set ROWS 16
set COLUMNS 16

# Magic would load a cell of an earlier run from a .mag left here and paint over it,
# so those go first.
set out build/layout
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag bitcell_array.gds] { file delete $old }

# A box in um, painted with the given layers.
proc rect {x1 y1 x2 y2 args} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    foreach layer $args { paint $layer }
}

# A square of side s um centred at (x, y).
proc square {x y s args} {
    set h [expr {$s / 2.0}]
    rect [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] {*}$args
}

# One device cell from the kit's generator: no guard ring, no gate contacts, no vias.
proc device {name kind w} {
    load $name
    box 0 0 0 0
    set defaults [sky130::${kind}_defaults]
    sky130::${kind}_draw [dict merge $defaults [dict create w $w l 0.15 nf 1 m 1 guard 0 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]]
}

# A device cell placed with its centre at (x, y).
proc place {cell orient name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    if {$orient eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
    identify $name
}

device figtide_access sky130_fd_pr__nfet_01v8 0.42
device figtide_pulldown sky130_fd_pr__nfet_01v8 0.84
device figtide_pullup sky130_fd_pr__pfet_01v8 0.42

# ---------------------------------------------------------------------------
# the cell
# ---------------------------------------------------------------------------

load figtide_bitcell
set hw [expr {$W / 2.0}]

place figtide_access   90 xaq  [expr {-$XA}] $YA
place figtide_access   90 xaqb $XA $YA
place figtide_pulldown "" xdq  [expr {-$XD}] $YD
place figtide_pulldown "" xdqb $XD $YD
place figtide_pullup   90 xuq  [expr {-$XP}] [expr {$H - 0.22}]
place figtide_pullup   90 xuqb $XP [expr {$H - 0.22}]

# wordline poly between and beyond the access gates, continuous along the row
rect -$hw 0.145 [expr {-$XA - 0.21}] 0.295 poly
rect [expr {-$XA + 0.21}] 0.145 [expr {$XA - 0.21}] 0.295 poly
rect [expr {$XA + 0.21}] 0.145 $hw 0.295 poly

# wordline strap at the left edge: poly contact, li, mcon, m1
rect [expr {-$hw - 0.165}] 0.105 [expr {-$hw + 0.165}] 0.375 poly
square -$hw 0.24 0.17 pc
rect [expr {-$hw - 0.165}] 0.155 [expr {-$hw + 0.165}] 0.325 li
rect [expr {-$hw - 0.085}] 0.155 [expr {-$hw + 0.085}] 0.545 li
square -$hw 0.46 0.17 mcon
rect [expr {-$hw - 0.17}] 0.33 $hw 0.59 m1

# gates from the pull-downs up to the pull-ups: qb on the left, q on the right
set top [expr {$H - 0.145}]
rect [expr {-$XD - 0.075}] $YD [expr {-$XD + 0.075}] $top poly
rect [expr {$XD - 0.075}] $YD [expr {$XD + 0.075}] $top poly

# q poly contact on the right gate, qb poly contact on the left gate
rect [expr {$XD - 0.095}] [expr {$YQ - 0.165}] [expr {$XD + 0.175}] [expr {$YQ + 0.165}] poly
square [expr {$XD + 0.04}] $YQ 0.17 pc
rect [expr {-$XD - 0.175}] [expr {$YQB - 0.165}] [expr {-$XD + 0.095}] [expr {$YQB + 0.165}] poly
square [expr {-$XD - 0.04}] $YQB 0.17 pc

# q in li: access drain, pull-down drain, across the qb gate to the q contact, up to the pull-up drain
rect -0.525 0.355 -0.355 [expr {$YQ + 0.085}] li
rect -0.81 [expr {$YQ - 0.085}] 0.425 [expr {$YQ + 0.085}] li
rect -0.81 [expr {$YQ - 0.085}] -0.64 [expr {$H - 0.355}] li

# qb in li: the same on the right, around the q contact
rect 0.355 0.355 0.525 [expr {$YD + 0.44}] li
rect 0.355 [expr {$YD + 0.27}] 0.81 [expr {$YD + 0.44}] li
rect 0.64 [expr {$YD + 0.27}] 0.81 [expr {$H - 0.355}] li
rect -0.425 [expr {$YQB - 0.085}] 0.81 [expr {$YQB + 0.085}] li

# bitline contacts up to m2
foreach x [list -$XA $XA] {
    square $x 0 0.17 mcon
    rect [expr {$x - 0.17}] -0.13 [expr {$x + 0.17}] 0.13 m1
    square $x 0 0.26 via1
    rect [expr {$x - 0.13}] -0.16 [expr {$x + 0.13}] [expr {$H + 0.16}] m2
}

# vss: m1 rail over the shared source contact, p-tap at the left, m2 strap in the middle
square 0 $YD 0.17 mcon
rect [expr {-$hw - 0.17}] [expr {$YD - 0.145}] $hw [expr {$YD + 0.145}] m1
rect -1.20 [expr {$YD - 0.205}] -0.88 [expr {$YD + 0.205}] psd
square -1.04 $YD 0.17 psc
rect -1.125 [expr {$YD - 0.165}] -0.955 [expr {$YD + 0.165}] li
square -1.04 $YD 0.17 mcon
square 0 $YD 0.26 via1
rect -0.13 -0.16 0.13 [expr {$H + 0.16}] m2

# vdd: li and m1 rails on the shared edge, n-tap at the left edge, n-well, m2 strap on the left edge
rect [expr {-$hw - 0.40}] $YNW $hw $H nwell
rect [expr {-$hw - 0.17}] [expr {$H - 0.085}] $hw [expr {$H + 0.085}] li
rect -1.425 [expr {$H - 0.205}] -1.075 [expr {$H + 0.205}] nsd
square -$hw $H 0.17 nsc
foreach x [list -$XP $XP] { square $x $H 0.17 mcon }
rect [expr {-$hw - 0.17}] [expr {$H - 0.145}] $hw [expr {$H + 0.145}] m1
square -$hw $H 0.26 via1
rect [expr {-$hw - 0.13}] -0.16 [expr {-$hw + 0.13}] [expr {$H + 0.16}] m2

# ---------------------------------------------------------------------------
# the array: column c at x = (c + 1/2) W, row r between y = r H and (r + 1) H,
# odd rows upside down
# ---------------------------------------------------------------------------

load figtide_bitcell_array
for {set r 0} {$r < $ROWS} {incr r} {
    for {set c 0} {$c < $COLUMNS} {incr c} {
        set x [expr {($c + 0.5) * $W}]
        if {$r % 2} {
            place figtide_bitcell v x_r${r}_c${c} $x [expr {($r + 1) * $H}]
        } else {
            place figtide_bitcell "" x_r${r}_c${c} $x [expr {$r * $H}]
        }
    }
}

# Port labels on metal, as in circuit/bitcell_array.spice: bitlines on m2 at the
# bottom row, wordlines on m1 at the left column, the supplies on the first straps.
# Each label sits on a piece of its metal painted in the top cell itself, over the wire below.
proc label_at {name layer x y w h} {
    rect [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}] $layer
    label $name c $layer
}
for {set c 0} {$c < $COLUMNS} {incr c} {
    set x [expr {($c + 0.5) * $W}]
    label_at bl$c m2 [expr {$x - $XA}] 0.5 0.26 0.40
    label_at blb$c m2 [expr {$x + $XA}] 0.5 0.26 0.40
}
for {set r 0} {$r < $ROWS} {incr r} {
    set y [expr {$r % 2 ? ($r + 1) * $H - 0.46 : $r * $H + 0.46}]
    label_at wl$r m1 [expr {$W / 2.0}] $y 0.40 0.26
}
label_at vss m2 [expr {$W / 2.0}] [expr {$H / 2.0}] 0.26 0.40
label_at vdd m2 0 [expr {$H / 2.0}] 0.26 0.40

writeall force figtide_bitcell_array figtide_bitcell figtide_access figtide_pulldown figtide_pullup

# GDS from a flat copy, so that implants, cuts and NPC are made over the whole array at once
flatten bitcell_array
load bitcell_array
gds write bitcell_array.gds
quit -noprompt
