# run from build/layout: magic -dnull -noconsole -rcfile <kit magicrc> csa_core.tcl

drc off
load csa_core -silent
edit

proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc wire {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# one cut between metal level and level + 1, on 0.4 um pads
proc via {level x y} {
    rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal[expr {$level + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# substrate or well tie: the rectangle is the contact row
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}sd [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect ${kind}sc $x1 $y1 $x2 $y2
}

proc pin {name layer x y} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    select area label
    port make
    select clear
}

proc place {name generator x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$generator $name {*}$args
}

# transistors: lower left corner at x y, finger width w
proc mos {name generator x y w l nf args} {
    place $name $generator $x $y w $w l $l nf $nf guard 0 conn_gates 1 \
        viagate 0 viasrc 0 viadrn 0 {*}$args
    set offset [expr {$generator eq "sg13_lv_pmos" ? 0.46 : 0.15}]
    set ::mos($name) [dict create x $x y $y w $w nf $nf pitch [expr {$l + 0.38}] offset $offset]
}

# centre of source or drain stripe k; even stripes are drains
proc stripe {name k} {
    dict with ::mos($name) {}
    return [expr {$x + $offset + $k * $pitch}]
}

# metal2 band across a device, with via1 on its drain or source stripes
proc band {name terminal y1 y2} {
    set nf [dict get $::mos($name) nf]
    rect metal2 [expr {[stripe $name 0] - 0.13}] $y1 [expr {[stripe $name $nf] + 0.13}] $y2
    for {set k [expr {$terminal eq "drain" ? 0 : 1}]} {$k <= $nf} {incr k 2} {
        set centre [stripe $name $k]
        rect via1 [expr {$centre - 0.1}] [expr {$y1 + 0.05}] [expr {$centre + 0.1}] [expr {$y2 - 0.05}]
    }
}

# gate strap widened outward, via1 every 2 um, and a metal2 rail from x1 to x2
proc gate {name side {x1 {}} {x2 {}}} {
    dict with ::mos($name) {}
    if {$nf == 1} {
        set a [expr {[stripe $name 0] + $pitch / 2 - 0.215}]
        set b [expr {$a + 0.43}]
    } else {
        set a [stripe $name 0]
        set b [stripe $name $nf]
    }
    if {$side eq "bottom"} {
        set centre [expr {$y + 0.15}]
        rect metal1 $a [expr {$centre - 0.17}] $b [expr {$centre + 0.08}]
        set level [expr {$centre - 0.045}]
    } else {
        set centre [expr {$y + $w + 0.59}]
        rect metal1 $a [expr {$centre - 0.08}] $b [expr {$centre + 0.17}]
        set level [expr {$centre + 0.045}]
    }
    if {$x1 eq ""} {set x1 [expr {($a + $b) / 2 - 0.25}]}
    if {$x2 eq ""} {set x2 [expr {($a + $b) / 2 + 0.25}]}
    rect metal2 [expr {min($a, $x1)}] [expr {$level - 0.155}] [expr {max($b, $x2)}] [expr {$level + 0.155}]
    set count [expr {max(1, int(($b - $a) / 2.0))}]
    for {set k 0} {$k < $count} {incr k} {
        set centre [expr {$a + ($b - $a) * ($k + 0.5) / $count}]
        rect via1 [expr {$centre - 0.1}] [expr {$level - 0.1}] [expr {$centre + 0.1}] [expr {$level + 0.1}]
    }
    return $level
}

# metal1 from a stripe's top up to y
proc riser {name k top y} {
    set centre [stripe $name $k]
    rect metal1 [expr {$centre - 0.13}] $top [expr {$centre + 0.13}] $y
}

# input branch: input device split around the replica finger, cascodes above
mos input_a sg13_lv_nmos 8.0 5.0 19.2 0.13 12
mos replica sg13_lv_nmos 15.0 5.0 19.2 0.13 1
mos input_b sg13_lv_nmos 16.4 5.0 19.2 0.13 13
mos cascode_a sg13_lv_nmos 8.0 27.5 9.6 0.13 12
mos replica_cascode sg13_lv_nmos 15.0 27.5 9.6 0.13 1 topc 0
mos cascode_b sg13_lv_nmos 16.4 27.5 9.6 0.13 13

# output branch
mos top sg13_lv_pmos 8.0 42.0 2 0.5 125
mos cascode sg13_lv_pmos 52.0 25.0 12 0.25 8
mos sink_cascode sg13_lv_nmos 50.0 3.8 16 0.5 15
mos sink sg13_lv_nmos 66.0 3.8 4 1 15

# reset path, switch beside its dummy
mos dummy sg13_lv_nmos 31.0 4.5 1.35 0.13 1 topc 0
mos switch sg13_lv_nmos 32.6 4.5 2 0.13 1 topc 0
mos park sg13_lv_pmos 37.0 4.5 1 0.13 1 topc 0
place reset_r_in rhigh 28.5 4.0 w 1 l 3.25 bar 0 vias 0 guard 0
place reset_r_out rhigh 34.5 4.0 w 1 l 3.25 bar 0 vias 0 guard 0

# feedback pair, the units of the shaper's pole-zero network
place cf cap_cmim 27.5 13.0 w 18.21 l 18.21
place rf rhigh 10.0 10.0 w 0.5 l 123 bar 0 vias 0 guard 0
select cell rf
rotate 90
move to [um 3.0] [um 0.5]
select clear

# substrate ties
tap p 2.0 2.5 128.0 2.7
tap p 6.4 2.5 6.6 38.0
tap p 24.4 2.5 24.6 38.0

# well ties
rect nwell 7.6 41.8 119.4 46.2
tap n 8.0 45.4 119.0 45.6
rect nwell 50.6 24.7 58.4 38.1
tap n 51.1 25.6 51.3 37.0
rect nwell 36.7 4.2 39.6 6.6
tap n 38.9 4.8 39.1 5.8

# VSS
band input_a source 6.0 7.0
band replica source 6.0 7.0
band input_b source 6.0 7.0
band sink source 6.9 7.7
foreach x {10.0 15.4 20.5 70.0 80.0} {
    set y [expr {$x < 50 ? 6.5 : 7.3}]
    wire metal3 $x 2.6 $x $y
    via 2 $x $y
    stack $x 2.6 1 3
}

# input device and replica gates
gate input_a bottom 8.0 23.3
gate input_b bottom
gate replica top 15.2 25.5
# unused bottom gate contact, widened to the metal1 minimum area
rect metal1 15.19 4.98 15.62 5.255

# input drains up to the cascode sources
# The replica finger splits the input drain into two halves, so metal4 joins them above.
foreach name {input_a input_b replica} above {cascode_a cascode_b replica_cascode} {
    band $name drain 22.5 23.5
    band $above source 28.2 29.0
}
foreach x {9.0 11.5 14.0 15.405 17.5 20.0 22.5} {
    wire metal3 $x 23.0 $x 28.6
    via 2 $x 23.0
    via 2 $x 28.6
    if {$x != 15.405} {via 3 $x 26.0}
}
wire metal4 9.0 26.0 22.5 26.0
gate cascode_a bottom 8.0 23.3
gate cascode_b bottom
gate replica_cascode bottom

# fold node: cascode drains and top source drains
band cascode_a drain 36.3 37.1
band cascode_b drain 36.3 37.1
band replica_cascode drain 36.3 37.1
band top drain 42.5 43.25
band cascode source 36.2 37.0
rect metal2 51.0 36.2 52.4 37.0
via 1 51.2 36.6
foreach x {9.0 11.5 14.0 17.5 20.0 22.5 53.0 55.0 57.0} {
    wire metal3 $x 36.7 $x 42.875
    via 2 $x 36.7
    via 2 $x 42.875
}
wire metal3 15.405 36.7 15.405 39.5
via 2 15.405 36.7

# top source: gate rail below, sources to the well tie above
gate top bottom
band top source 43.5 44.25
for {set x 10.0} {$x < 119.0} {set x [expr {$x + 10.0}]} {
    wire metal2 $x 43.9 $x 45.5
    via 1 $x 45.5
}

# output cascodes
gate cascode top 52.4 59.0
band cascode drain 25.6 26.4
band sink_cascode drain 19.0 19.8
foreach x {53.0 55.0 57.0} {
    wire metal3 $x 19.4 $x 26.0
    via 2 $x 19.4
    via 2 $x 26.0
    via 3 $x 22.2
}
gate sink_cascode bottom
band sink_cascode source 4.5 5.3
band sink drain 4.5 5.3
rect metal2 63.4 4.5 66.1 5.3
gate sink top

# reset path in metal1 above the devices
riser dummy 0 6.15 8.06
riser dummy 1 6.15 8.8
riser switch 0 6.8 8.06
riser switch 1 6.8 8.06
riser park 0 5.8 8.06
riser park 1 5.8 8.8
rect metal1 28.52 7.86 32.88 8.06
rect metal1 33.13 7.86 37.59 8.06
wire metal2 31.66 8.6 37.97 8.6
via 1 31.66 8.6
via 1 37.97 8.6
gate dummy bottom
gate switch bottom
gate park bottom

# park well to VDD
stack 39.0 5.3 1 3
wire metal3 39.0 5.3 39.0 43.875
via 2 39.0 43.875

# resistor ends
rect metal1 28.52 3.95 29.48 4.23
stack 29.0 4.1 1 4
rect metal1 34.52 3.95 35.48 4.23
stack 35.0 4.1 1 4
rect metal1 2.95 0.52 3.35 0.98
stack 3.15 0.75 1 4
rect metal1 126.51 0.52 126.91 0.98
stack 126.71 0.75 1 4

# feedback capacitor plates: top plate to INF, bottom plate to OUT
rect metal6 25.1 21.7 28.6 23.7
rect metal5 24.9 22.3 26.32 23.1
rect via5 25.6 22.39 26.22 23.01
via 4 25.2 22.7
rect metal5 46.9 21.7 48.9 22.7
via 4 48.5 22.2

# INF and OUT in metal4
wire metal4 25.2 22.7 25.2 11.0
wire metal4 3.15 11.0 29.0 11.0
wire metal4 3.15 11.0 3.15 0.75
wire metal4 29.0 11.0 29.0 4.1
wire metal4 48.5 22.2 48.5 12.0
wire metal4 35.0 12.0 48.5 12.0
wire metal4 35.0 12.0 35.0 4.1
wire metal4 48.5 22.2 126.71 22.2
wire metal4 126.71 22.2 126.71 0.75

# ports
pin ING metal2 9.0 5.1
pin INF metal4 10.0 11.0
pin OUT metal4 100.0 22.2
pin REP_OUT metal2 25.3 24.84
pin REP_FOLD metal3 15.405 39.3
pin PBF metal2 10.0 42.1
pin VBCF metal2 58.8 37.64
pin VBNF metal2 10.0 27.6
pin VBS metal2 52.0 3.9
pin NBF metal2 70.0 8.44
pin RESET_ON metal2 33.005 4.6
pin RESET_OFF metal2 31.405 4.6
pin PARK_B metal2 37.715 4.6
pin VDD metal1 65.0 45.5
pin VSS metal1 65.0 2.6

select top cell
puts "csa_core bounding box [box values]"
gds write csa_core.gds
quit -noprompt
