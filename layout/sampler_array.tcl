set channels 18
set pitch 8.8
set right [expr {$channels * $pitch}]

# SHAPES
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $name
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# DEVICES
# Gates are contacted at the bottom and the hold nodes leave at the top. Contacts cover a quarter of
# each switch finger and half of each dummy finger, which cuts the input-to-hold coupling of the
# contact strips. The silicide beyond the contacts adds series resistance that a capacitance-only
# extraction does not see. The dummies are drawn as two 2 um fingers, so each hold strip has as much
# input metal beside it in the dummy as in the switch.
set switch [magic::gencell_makecell sg13g2::sg13_lv_nmos w 4 l 0.13 nf 2 guard 0 topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0 diffcov 25]
set dummy [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 0.13 nf 2 guard 0 topc 0 botc 1 conn_gates 1 viagate 0 viasrc 0 viadrn 0 diffcov 50]
set hold [magic::gencell_makecell sg13g2::cap_cmim w 2.8 l 2.8]

load sampler_array
select top cell

# CHANNELS
for {set k 0} {$k < $channels} {incr k} {
    set x [expr {$k * $pitch}]

    place $switch swp$k [expr {$x + 0.33}] -2.275
    place $dummy dmp$k [expr {$x + 2.75}] -1.255
    place $dummy dmn$k [expr {$x + 4.73}] -1.255
    place $switch swn$k [expr {$x + 7.15}] -2.275
    place $hold chp$k [expr {$x + 0.2}] 7.4
    place $hold chn$k [expr {$x + 4.6}] 7.4

    # input bus taps
    foreach {strips tap} {{0.48 1.5 4.88 5.9} 0.7 {2.9 3.92 7.3 8.32} 2.9} {
        foreach strip $strips {
            set s [expr {$x + $strip}]
            rect m1 [expr {$s - 0.13}] 0.4 [expr {$s + 0.13}] [expr {$tap + 0.6}]
            rect via1 [expr {$s - 0.13}] $tap [expr {$s + 0.13}] [expr {$tap + 0.6}]
            rect via2 [expr {$s - 0.13}] $tap [expr {$s + 0.13}] [expr {$tap + 0.6}]
        }
    }

    # hold nodes up to the cap top plates
    # Each riser runs midway between an inp and an inn strip and crosses both buses, so the input
    # couples alike into hp and hn.
    foreach {net strips c} {hp {0.99 3.41} 2.2 hn {5.39 7.81} 6.6} {
        set c [expr {$x + $c}]
        foreach strip $strips {
            set s [expr {$x + $strip}]
            rect via1 [expr {$s - 0.13}] -0.1 [expr {$s + 0.13}] 0.5
        }
        rect m2 [expr {$x + [lindex $strips 0] - 0.13}] 0.0 [expr {$x + [lindex $strips 1] + 0.13}] 0.4
        rect m2 [expr {$c - 0.1}] 0.0 [expr {$c + 0.1}] 4.9
        rect m3 [expr {$c - 0.2}] 4.9 [expr {$c + 0.2}] 5.5
        rect via2 [expr {$c - 0.13}] 4.9 [expr {$c + 0.13}] 5.5
        rect via3 [expr {$c - 0.13}] 4.9 [expr {$c + 0.13}] 5.5
        rect m4 [expr {$c - 0.35}] 4.8 [expr {$c + 0.35}] 5.9
        rect m5 [expr {$c - 0.4}] 5.3 [expr {$c + 0.4}] 6.8
        rect via4 [expr {$c - 0.15}] 5.45 [expr {$c + 0.15}] 5.75
        rect via5 [expr {$c - 0.4}] 6.0 [expr {$c + 0.4}] 6.8
        rect m6 [expr {$c - 0.82}] 5.6 [expr {$c + 0.82}] 9.4
        pin $net$k m6 [expr {$c - 0.5}] 7.0 [expr {$c + 0.5}] 7.5
    }

    # gate line
    foreach gate {0.99 7.81} {
        rect m2 [expr {$x + $gate - 0.51}] -3.0 [expr {$x + $gate + 0.51}] -2.1
    }
    rect m2 [expr {$x + 0.48}] -3.2 [expr {$x + 8.32}] -2.8
    rect m2 [expr {$x + 4.3}] -5.0 [expr {$x + 4.5}] -2.8
    pin ck$k m2 [expr {$x + 4.3}] -5.0 [expr {$x + 4.5}] -4.8

    # dummy gates to the tap rail
    foreach gate {3.41 5.39} {
        rect m1 [expr {$x + $gate - 0.13}] -4.0 [expr {$x + $gate + 0.13}] -1.1
    }
}

# INPUT BUS
rect m3 -2.6 0.6 [expr {$right + 2.6}] 1.4
rect m3 -2.6 2.8 [expr {$right + 2.6}] 3.6
# The ports sit at the middle of the row, where the pad straps must land to halve the bus resistance
# to the end channels.
set middle [expr {$right / 2}]
pin inp m3 [expr {$middle - 0.2}] 0.6 [expr {$middle + 0.2}] 1.4
pin inn m3 [expr {$middle - 0.2}] 2.8 [expr {$middle + 0.2}] 3.6

# SUBSTRATE TAPS AND GROUND
# The cap bottom plates form one Metal5 plane, tied to the tap rail at both ends of the row.
rect psd -2.2 -4.6 [expr {$right + 2.2}] -3.8
rect psc -2.0 -4.4 [expr {$right + 2.0}] -4.0
rect m1 -2.2 -4.6 [expr {$right + 2.2}] -3.8
rect m5 -2.2 7.4 [expr {$right + 2.2}] 11.4
foreach x [list -2.2 [expr {$right + 1.2}]] {
    rect m1 $x -4.6 [expr {$x + 1.0}] 9.5
    foreach layer {m2 m3 m4} {
        rect $layer $x 8.5 [expr {$x + 1.0}] 9.5
    }
    foreach via {via1 via2 via3 via4} {
        rect $via [expr {$x + 0.3}] 8.8 [expr {$x + 0.7}] 9.2
    }
}
pin vss m1 -2.2 -4.6 -1.2 -3.8

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/sampler_array.gds
quit -noprompt
