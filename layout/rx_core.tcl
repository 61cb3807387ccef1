drc off
units microns
load rx_core -silent

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f [expr {min($x1,$x2)}]] [format %.3f [expr {min($y1,$y2)}]] \
        [format %.3f [expr {max($x1,$x2)}]] [format %.3f [expr {max($y1,$y2)}]]
    paint $layer
}

proc cut {layer x y w {h ""}} {
    if {$h eq ""} {set h $w}
    rect $layer [expr {$x-$w/2.0}] [expr {$y-$h/2.0}] [expr {$x+$w/2.0}] [expr {$y+$h/2.0}]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# DEVICE CELLS
set nsw  [magic::gencell_makecell sg13g2::sg13_lv_nmos w 3.125 l 0.18 nf 8 guard 0 conn_gates 1]
set pin4 [magic::gencell_makecell sg13g2::sg13_lv_pmos w 5 l 0.3 nf 4 guard 0 conn_gates 1]
set seglen 15.08
set rseg [magic::gencell_makecell sg13g2::rsil w 1 l $seglen bar 0 guard 0]
set mim  [magic::gencell_makecell sg13g2::cap_cmim w 28.81 l 28.81]

# FLOORPLAN
set rows  {D F F F B F B F F F D}
set ylow  [expr {231.0 - 33.0*([llength $rows] - 1)}]
set ybot  [expr {$ylow - 20.0}]
set ys    333.0
set ytop  [expr {$ys + 15.0}]
set yq    317.0
set yr    289.0
set half  [expr {$seglen / 2.0}]
set mixers {XIP XIN XQP XQN}
set outs   {OUT_IP OUT_IN OUT_QP OUT_QN}
set trunk  {XIP -48 XIN -46 XQP 48 XQN 46}
foreach net $mixers k {0 1 2 3} {
    set xtrack($net) [expr {249.0 + 1.2*$k}]
}
foreach net $outs k {0 1 2 3} {
    set otrack($net) [expr {256.0 + 4.2*$k}]
}
set side {DI_N -186 DI_P -188 TAIL_I -190 VDD -193 DQ_N 186 DQ_P 188 TAIL_Q 190 VSS 193}

# SWITCH ROW
# Halves run 0 90 180 270 270 180 90 0. Every gate and drain line spans all
# four tracks, so the four phases carry the same metal whatever track they use.
set phases {G0 XIP G90 XQP G180 XIN G270 XQN G270 XQN G180 XIN G90 XQP G0 XIP}
set griser {G0 -14 G90 -7 G180 7 G270 14}
foreach {gate net} {G0 XIP G90 XQP G180 XIN G270 XQN} k {0 1 2 3} {
    set gtrack($gate) [expr {$ys + 4.0 + 2.4*$k}]
    set swtrack($net) [expr {$ys - 4.0 - 1.2*$k}]
}
set gtop [expr {$ys + 11.5}]
set xlow [expr {$ys - 7.9}]

rect metal3 -27.0 [expr {$ys+0.3}] 27.0 [expr {$ys+1.1}]
foreach {gate net} $phases i {0 1 2 3 4 5 6 7} {
    set x [expr {($i - 3.5) * 7.0}]
    place $nsw $x $ys
    foreach col {0 1 2 3 4 5 6 7 8} {
        set xc [expr {$x - 2.24 + 0.56*$col}]
        if {$col % 2} {
            rect via2 [expr {$xc-0.1}] [expr {$ys+0.35}] [expr {$xc+0.1}] [expr {$ys+1.05}]
        } else {
            rect via2 [expr {$xc-0.1}] [expr {$ys-1.05}] [expr {$xc+0.1}] [expr {$ys-0.35}]
        }
    }
    rect metal3 [expr {$x-2.34}] [expr {$ys-1.1}] [expr {$x+2.34}] [expr {$ys-0.3}]
    cut via3 $x [expr {$ys-0.7}] 0.4
    rect metal4 [expr {$x-0.3}] [expr {$ys-0.5}] [expr {$x+0.3}] $xlow
    cut via3 $x $swtrack($net) 0.4
    rect via2 [expr {$x-0.5}] [expr {$ys+1.685}] [expr {$x+0.5}] [expr {$ys+1.885}]
    rect metal3 [expr {$x-0.5}] [expr {$ys+1.585}] [expr {$x+0.5}] $gtop
    cut via2 $x $gtrack($gate) 0.4
}
foreach {gate x} $griser {
    rect metal2 -28.0 [expr {$gtrack($gate)-0.3}] 28.0 [expr {$gtrack($gate)+0.3}]
    rect metal3 [expr {$x-0.5}] [expr {$ys+3.7}] [expr {$x+0.5}] $ytop
    cut via2 $x $gtrack($gate) 0.4
    pin $gate metal3 [expr {$x-0.5}] [expr {$ytop-1.0}] [expr {$x+0.5}] $ytop
}
# VSS lines between and outside the gate tracks. Without them each track
# couples to the phases beside it, and the outer phases, which have only one
# such neighbour, came out 1.5 ps wider or narrower than the inner ones.
foreach y [list [expr {$ys + 2.8}] [expr {$ys + 5.2}] [expr {$ys + 7.6}] [expr {$ys + 10.0}] [expr {$ys + 12.4}]] {
    rect metal2 -28.0 [expr {$y-0.3}] 31.4 [expr {$y+0.3}]
    cut via1 31.0 $y 0.3
}
foreach net $mixers {
    rect metal3 -48.4 [expr {$swtrack($net)-0.3}] 48.4 [expr {$swtrack($net)+0.3}]
}
cut via3 0 [expr {$ys+0.7}] 0.4
rect metal4 -0.4 [expr {$ys+0.5}] 0.4 $ytop
pin RF metal4 -0.4 [expr {$ytop-1.0}] 0.4 $ytop

# Substrate tap, with VSS down from the top edge and out to the right side
box values -27.0um [expr {$ys-2.95}]um 31.4um [expr {$ys-2.65}]um
sg13g2::subconn_draw
rect metal1 30.6 [expr {$ys-3.0}] 31.4 $ytop
pin VSS metal1 30.6 [expr {$ytop-1.0}] 31.4 $ytop
cut via1 31.0 [expr {$ys-2.8}] 0.3
rect metal2 30.7 [expr {$ys-3.1}] 193.4 [expr {$ys-2.5}]

# INPUT QUAD
# Each pair is ABBA with a dummy at each end, and Q mirrors I about x = 0.
set quad {
    0 D {} {}  1 A XIP DI_N  2 B XIN DI_P  3 B XIN DI_P  4 A XIP DI_N  5 D {} {}
}
set qtrack {XIP 321.5 XIN 322.5 XQP 321.5 XQN 322.5 TAIL_I 311.5 DI_P 310.5 DI_N 309.5
            TAIL_Q 311.5 DQ_P 310.5 DQ_N 309.5}
array set qy $qtrack
foreach {sign tail gmap dmap} {
    -1 TAIL_I {XIP XIP XIN XIN} {DI_N DI_N DI_P DI_P}
     1 TAIL_Q {XIP XQP XIN XQN} {DI_N DQ_N DI_P DQ_P}
} {
    array set g $gmap
    array set d $dmap
    foreach {j kind gate drain} $quad {
        set x [expr {$sign * (30.5 - 5.0*$j)}]
        place $pin4 $x $yq
        if {$kind eq "D"} {
            rect metal3 [expr {$x-1.5}] 312.5 [expr {$x+1.5}] [expr {$yq+2.9}]
            foreach col {-1.36 -0.68 0 0.68 1.36} {
                rect via2 [expr {$x+$col-0.1}] [expr {$yq-2.3}] [expr {$x+$col+0.1}] [expr {$yq+2.3}]
            }
            rect via2 [expr {$x-0.5}] [expr {$yq+2.62}] [expr {$x+0.5}] [expr {$yq+2.82}]
            cut via2 $x 312.75 0.3
            continue
        }
        set gate $g($gate)
        set drain $d($drain)
        foreach col {-0.68 0.68} {
            rect via2 [expr {$x+$col-0.1}] [expr {$yq+0.45}] [expr {$x+$col+0.1}] [expr {$yq+1.55}]
        }
        foreach col {-1.36 0 1.36} {
            rect via2 [expr {$x+$col-0.1}] [expr {$yq-1.55}] [expr {$x+$col+0.1}] [expr {$yq-0.45}]
        }
        rect metal3 [expr {$x-1.46}] [expr {$yq+0.4}] [expr {$x+1.46}] [expr {$yq+1.6}]
        rect metal3 [expr {$x-1.46}] [expr {$yq-1.6}] [expr {$x+1.46}] [expr {$yq-0.4}]
        foreach dx {-0.9 0.9} net [list $tail $drain] ystrap [list [expr {$yq+1.0}] [expr {$yq-1.0}]] {
            set xd [expr {$x+$dx}]
            cut via3 $xd $ystrap 0.4
            rect metal4 [expr {$xd-0.25}] [expr {$ystrap+0.2}] [expr {$xd+0.25}] 309.2
            cut via3 $xd $qy($net) 0.4
            cut via2 $xd $qy($net) 0.4
        }
        rect via2 [expr {$x-0.5}] [expr {$yq+2.62}] [expr {$x+0.5}] [expr {$yq+2.82}]
        rect metal3 [expr {$x-0.5}] [expr {$yq+2.52}] [expr {$x+0.5}] 322.75
        cut via2 $x $qy($gate) 0.4
    }
}
foreach net {XIP XIN} {
    rect metal2 -48.4 [expr {$qy($net)-0.25}] -3.0 [expr {$qy($net)+0.25}]
}
foreach net {XQP XQN} {
    rect metal2 3.0 [expr {$qy($net)-0.25}] 48.4 [expr {$qy($net)+0.25}]
}
foreach {net x} $trunk {
    rect metal4 [expr {$x-0.3}] [expr {$swtrack($net)+0.3}] [expr {$x+0.3}] 254.8
    cut via3 $x $swtrack($net) 0.4
    cut via3 $x $qy($net) 0.4
    cut via2 $x $qy($net) 0.4
    cut via3 $x 255.0 0.4
    rect metal3 [expr {$x-0.3}] 255.2 [expr {$x+0.3}] [expr {$xtrack($net)-0.3}]
    cut via3 $x $xtrack($net) 0.4
}

# Well tap
rect nwell -33.5 312.2 33.5 320.3
rect nsc -33.0 313.25 33.0 313.55
rect nsd -33.07 313.18 33.07 313.62
rect metal1 -33.05 312.55 33.05 313.6
rect via1 -33.0 312.6 33.0 312.9
rect metal2 -193.4 312.5 33.0 313.0

# Pair outputs to the side
foreach {net x} $side {
    if {$net eq "VSS"} {
        set yfeed [expr {$ys-2.8}]
    } elseif {$net eq "VDD"} {
        set yfeed 312.75
    } else {
        set yfeed $qy($net)
        set xin [expr {$x < 0 ? -4.0 : 4.0}]
        rect metal2 $xin [expr {$yfeed-0.25}] [expr {$x + ($x < 0 ? -0.4 : 0.4)}] [expr {$yfeed+0.25}]
    }
    cut via2 $x $yfeed 0.4
    rect metal3 [expr {$x-0.4}] [expr {$yfeed+0.3}] [expr {$x+0.4}] $ybot
    if {$net ne "VSS"} {
        pin $net metal3 [expr {$x-0.4}] $ybot [expr {$x+0.4}] [expr {$ybot+1.0}]
    }
}

# FEEDBACK STRIP
# End dummies, shorted and tied to the substrate
foreach p {0 33} side {-1 1} {
    set x [expr {($p - 16.5) * 2.0}]
    set xtap [expr {$x + 1.35*$side}]
    place $rseg $x $yr
    rect metal1 [expr {$x-0.43*$side}] [expr {$yr-$half-0.32}] [expr {$x+0.43*$side}] [expr {$yr+$half+0.32}]
    rect metal1 $x [expr {$yr-$half+3.78}] [expr {$xtap+0.2*$side}] [expr {$yr+$half-3.78}]
    box values [expr {$xtap-0.15}]um [expr {$yr-$half+3.78}]um [expr {$xtap+0.15}]um [expr {$yr+$half-3.78}]um
    sg13g2::subconn_draw
}

# Segment s of each Rf runs from node s-1 to node s, starting at the bottom, so
# both the mixer node and the output leave the strip on the array side.
foreach net $mixers out $outs r {0 1 2 3} {
    set ytop_link [expr {$yr + $half + 1.52 + 0.8*$r}]
    set ylink [expr {$yr - $half - 1.52 - 0.8*$r}]
    for {set s 1} {$s <= 8} {incr s} {
        set p [expr {1 + 4*($s-1) + $r}]
        set x [expr {($p - 16.5) * 2.0}]
        place $rseg $x $yr
        rect metal1 [expr {$x-0.2}] [expr {$yr+$half+0.12}] [expr {$x+0.2}] [expr {$ytop_link+0.2}]
        cut via1 $x $ytop_link 0.3
        if {$s % 2} {
            rect metal2 $x [expr {$ytop_link-0.25}] [expr {$x+8.0}] [expr {$ytop_link+0.25}]
        }
        if {$s == 1 || $s == 8} {
            rect metal2 [expr {$x-0.43}] [expr {$yr-$half-0.92}] [expr {$x+0.43}] [expr {$yr-$half-0.12}]
            cut via2 $x [expr {$yr-$half-0.62}] 0.4
        } else {
            rect metal1 [expr {$x-0.2}] [expr {$yr-$half-0.12}] [expr {$x+0.2}] [expr {$ylink-0.2}]
            cut via1 $x $ylink 0.3
            if {$s % 2 == 0} {
                rect metal2 $x [expr {$ylink-0.25}] [expr {$x+8.0}] [expr {$ylink+0.25}]
            }
        }
        if {$s == 1} {
            rect metal3 [expr {$x-0.3}] [expr {$yr-$half-0.42}] [expr {$x+0.3}] [expr {$xtrack($net)-0.3}]
            cut via3 $x $xtrack($net) 0.4
            set xstub($net) $x
        }
        if {$s == 8} {
            rect metal3 [expr {$x-0.3}] [expr {$yr-$half-0.42}] [expr {$x+0.3}] $otrack($out)
            cut via3 $x $otrack($out) 0.4
            cut via4 $x $otrack($out) 0.4
            rect metal5 [expr {$x-0.7}] [expr {$otrack($out)-0.7}] [expr {$x+0.7}] [expr {$otrack($out)+0.7}]
            cut via5 $x $otrack($out) 0.8
            set ostub($out) $x
        }
    }
}

# MIM ARRAY
# Column order IP IN QP QN QN QP IN IP between dummy columns, each column
# F F F B F B F F F between dummy rows, so every Cf and Cb shares the array
# centre. Rows are added below, so the top row stays at y = 231.
# Bottom plates reach the Metal5 wires in the channel on their left (mixer
# node) or right (VSS). No wire of a lower metal runs under the array.
set columns {{} XIP XIN XQP XQN XQN XQP XIN XIP {}}
foreach {net x} $trunk {
    set reach($net) [list $x $xstub($net)]
}
foreach out $outs {
    set reach($out) [list $ostub($out)]
}
set ytop_array [expr {231.0 + 8.0}]
set yfirst [expr {$ylow + 33.0*[lsearch $rows F]}]

foreach net $columns c {0 1 2 3 4 5 6 7 8 9} {
    set x [expr {($c - 4.5) * 36.0}]
    set left [expr {$x - 18.0}]
    set right [expr {$x + 18.0}]

    rect metal5 [expr {$right-2.2}] [expr {$ylow-17.805}] [expr {$right-0.6}] $ytop_array
    if {$net ne ""} {
        set out [lindex $outs [lsearch $mixers $net]]
        set xw [expr {$left + 1.4}]
        rect metal5 [expr {$left+0.6}] [expr {$yfirst-5.0}] [expr {$left+2.2}] [expr {$xtrack($net)+0.3}]
        cut via4 $xw $xtrack($net) 0.4
        lappend reach($net) $xw
        rect metal7 [expr {$x-1.5}] $ybot [expr {$x+1.5}] [expr {$otrack($out)+1.2}]
        cut via6 $x $otrack($out) 2.0
        lappend reach($out) $x
        if {$c < 5} {
            pin $out metal7 [expr {$x-1.5}] $ybot [expr {$x+1.5}] [expr {$ybot+2.0}]
        }
    }

    foreach kind $rows r {0 1 2 3 4 5 6 7 8 9 10} {
        set y [expr {$ylow + $r*33.0}]
        place $mim $x $y
        if {$net eq ""} {set kind D}
        switch $kind {
            F {
                rect metal5 [expr {$left+0.6}] [expr {$y-4.0}] [expr {$x-15.005}] [expr {$y+4.0}]
                cut via6 $x $y 2.0
            }
            B {
                rect metal5 [expr {$x+15.005}] [expr {$y-4.0}] [expr {$right-0.6}] [expr {$y+4.0}]
                rect metal6 [expr {$left+0.6}] [expr {$y-7.2}] [expr {$x-14.205}] [expr {$y-4.8}]
                cut via5 [expr {$left+1.4}] [expr {$y-6.0}] 0.8
            }
            D {
                rect metal5 [expr {$x+15.005}] [expr {$y-4.0}] [expr {$right-0.6}] [expr {$y+4.0}]
                rect metal6 [expr {$x+14.205}] [expr {$y+4.8}] [expr {$right-0.5}] [expr {$y+7.2}]
                cut via5 [expr {$right-1.4}] [expr {$y+6.0}] 0.8
            }
        }
    }
}

# Tracks between the strip and the array
# All four mixer tracks take the longest one's span, and VSS lines run outside
# the first and last, so the nodes carry the same Metal4 whatever columns they
# serve.
set xs [lsort -real [concat $reach(XIP) $reach(XIN) $reach(XQP) $reach(XQN)]]
set x1 [expr {[lindex $xs 0]-0.3}]
set x2 [expr {[lindex $xs end]+0.3}]
foreach net $mixers {
    rect metal4 $x1 [expr {$xtrack($net)-0.3}] $x2 [expr {$xtrack($net)+0.3}]
}
foreach y {247.8 253.8} {
    rect metal4 $x1 [expr {$y-0.3}] 179.4 [expr {$y+0.3}]
    cut via4 178.6 $y 0.4
}
rect metal5 177.8 $ytop_array 179.4 254.1
foreach out $outs {
    set xs [lsort -real $reach($out)]
    rect metal6 [expr {[lindex $xs 0]-1.5}] [expr {$otrack($out)-1.2}] [expr {[lindex $xs end]+1.5}] [expr {$otrack($out)+1.2}]
}

# VSS bus under the array, tied to the right side wire
rect metal5 -146.2 [expr {$ylow-17.805}] 193.7 [expr {$ylow-15.805}]
cut via3 193.0 [expr {$ylow-16.8}] 0.4
cut via4 193.0 [expr {$ylow-16.8}] 0.4
rect metal4 192.6 [expr {$ylow-17.2}] 193.4 [expr {$ylow-16.4}]

# OUTPUT
select top cell
puts "rx_core bbox [box values]"
file mkdir build/gds
gds write build/gds/rx_core.gds
quit -noprompt
