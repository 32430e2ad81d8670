# comparator layout; run as magic -dnull -noconsole -rcfile RC layout/comparator.tcl OUT.gds

# device sizes as in the schematic: w (total over ng fingers), l, ng, m
array set size {
    M1  {2    12   1 6}
    M2  {16   1    2 1}
    M3  {16   1    2 1}
    M4  {0.4  8    1 3}
    M5  {0.4  8    1 3}
    M6  {0.5  0.45 1 1}
    M7  {0.5  0.45 1 1}
    M8  {0.4  8    1 3}
    M9  {2    12   1 3}
    M10 {2    1    1 1}
    M11 {1    0.45 1 1}
    M12 {0.5  0.45 1 1}
    M13 {8    4    1 1}
}

set gds [lindex $argv end]
if {![string match *.gds $gds]} { error "usage: layout/comparator.tcl OUT.gds" }

# rules (um): end and shared diffusion, track pitch
set sd_end 0.34
set sd_mid 0.38
set pitch 0.6

proc g {v} { return [format %.3fum [expr {round($v * 200) / 200.0}]] }
proc rect {layer x0 y0 x1 y1} {
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    paint $layer
}
proc pad {layer x y r} { rect $layer [expr {$x - $r}] [expr {$y - $r}] [expr {$x + $r}] [expr {$y + $r}] }
proc via {lower upper cut x y} {
    pad $lower $x $y 0.15
    pad $upper $x $y 0.15
    pad $cut $x $y 0.1
}
proc via1 {x y} { via metal1 metal2 via1 $x $y }
proc via2 {x y} { via metal2 metal3 via2 $x $y }
proc via3 {x y} { via metal3 metal4 via3 $x $y }

proc fingers {dev} {
    lassign $::size($dev) w l ng m
    return [list [expr {double($w) / $ng}] $l $ng $m]
}
proc height {l nf} { return [expr {2 * $::sd_end + ($nf - 1) * $::sd_mid + $nf * $l}] }
proc width {w ntracks} { return [expr {$w + 0.65 + $ntracks * $::pitch}] }

# one column of fingers with horizontal gates: diffs are its nf+1 diffusion nets from the bottom,
# gates its nf gate nets; its metal2 tracks sit to the right in the order given
set tracks {}
proc stack {kind x y w l diffs gates order row} {
    global sd_end sd_mid pitch tracks
    if {$kind eq "p"} { set diff hvpdiff; set cont hvpdc } else { set diff hvndiff; set cont hvndc }
    set nf [llength $gates]
    rect $diff $x $y [expr {$x + $w}] [expr {$y + [height $l $nf]}]
    set i 0
    foreach net $order { set tx($net) [expr {$x + $w + 0.6 + $i * $pitch}]; incr i }
    set yy $y
    for {set i 0} {$i <= $nf} {incr i} {
        set c0 [expr {$i == 0 ? $yy + 0.07 : $yy + 0.11}]
        set net [lindex $diffs $i]
        rect metal1 [expr {$x + 0.02}] $c0 $tx($net) [expr {$c0 + 0.16}]
        rect $cont [expr {$x + 0.07}] $c0 [expr {$x + $w - 0.07}] [expr {$c0 + 0.16}]
        via1 $tx($net) [expr {$c0 + 0.08}]
        lappend vy($net) [expr {$c0 + 0.08}]
        set yy [expr {$yy + (($i == 0 || $i == $nf) ? $sd_end : $sd_mid)}]
        if {$i == $nf} break
        set gc [expr {$yy + $l / 2.0}]
        rect poly [expr {$x - 0.18}] $yy [expr {$x + $w + 0.37}] [expr {$yy + $l}]
        rect metal1 [expr {$x + $w + 0.09}] [expr {$gc - 0.08}] $tx([lindex $gates $i]) [expr {$gc + 0.08}]
        rect pc [expr {$x + $w + 0.14}] [expr {$gc - 0.08}] [expr {$x + $w + 0.30}] [expr {$gc + 0.08}]
        via1 $tx([lindex $gates $i]) $gc
        lappend vy([lindex $gates $i]) $gc
        set yy [expr {$yy + $l}]
    }
    foreach net [lsearch -all -inline -not -exact $order -] {
        if {![info exists vy($net)]} { set vy($net) [expr {$y + 0.25}] }
        lappend tracks [list $row $net $tx($net) [tcl::mathfunc::min {*}$vy($net)] [tcl::mathfunc::max {*}$vy($net)]]
    }
    return [expr {$x + [width $w [llength $order]]}]
}

# one unit of a device: ng fingers alternating from drain d to source s
proc unit {kind x y dev d gate s order row} {
    lassign [fingers $dev] w l ng
    set diffs [list $d]
    set gates {}
    for {set i 1} {$i <= $ng} {incr i} {
        lappend gates $gate
        lappend diffs [expr {$i % 2 ? $s : $d}]
    }
    return [stack $kind $x $y $w $l $diffs $gates $order $row]
}

# taps: diffusion with its contact, metal1 from x0 to x1m
proc tap {type cont x0 x1 x1m y} {
    rect $type $x0 $y $x1 [expr {$y + 0.5}]
    rect metal1 [expr {$x0 + 0.02}] [expr {$y + 0.07}] $x1m [expr {$y + 0.43}]
    rect $cont [expr {$x0 + 0.07}] [expr {$y + 0.07}] [expr {$x1 - 0.07}] [expr {$y + 0.43}]
}

# mirror order: every device's centroid nearest the middle, then M8 nearest the middle; the search
# stops after a bounded number of orders, which covers every order up to twelve units
proc mirror {counts} {
    global mirror_best mirror_left
    set mirror_best [list 1e9 {}]
    set mirror_left 100000
    mirror_place $counts {}
    return [lindex $mirror_best 1]
}
proc mirror_place {counts pattern} {
    global mirror_best mirror_left
    if {$mirror_left <= 0} return
    set open 0
    foreach {dev n} $counts { incr open $n }
    if {$open == 0} {
        incr mirror_left -1
        set middle [expr {([llength $pattern] - 1) / 2.0}]
        set moment 0.0
        set spread 0.0
        foreach dev [lsort -unique $pattern] {
            set sum 0.0
            foreach i [lsearch -all -exact $pattern $dev] {
                set sum [expr {$sum + $i - $middle}]
                if {$dev eq "M8"} { set spread [expr {$spread + abs($i - $middle)}] }
            }
            set moment [expr {$moment + abs($sum)}]
        }
        set score [expr {1000 * $moment + $spread}]
        if {$score < [lindex $mirror_best 0]} { set mirror_best [list $score $pattern] }
        return
    }
    set i 0
    foreach {dev n} $counts {
        if {$n > 0} {
            mirror_place [lreplace $counts [expr {$i + 1}] [expr {$i + 1}] [expr {$n - 1}]] [concat $pattern $dev]
        }
        incr i 2
    }
}

load comparator
snap internal

# floorplan, bottom up: substrate tap, nmos row with the band limit at its left, lower channel,
# upper channel, pmos row; nets of both rows cross on metal4 jumpers near their devices; "-" leaves a
# slot empty
set lower {INP - D1 GNDA - OUT - AZ GNDA2 D2 - INN}
set upper {VDDA VBP VDDA2 CASCODE VBPC VCL - OUT - GNDA2 INP - D1 TAIL D2 - INN}
set both {INP D1 OUT GNDA2 D2 INN}

set nheight 0
foreach dev {M4 M5 M6 M7 M8 M12 M13} {
    lassign [fingers $dev] w l ng
    set nheight [expr {max($nheight, [height $l $ng])}]
}
set yn 1.2
set ybus [expr {$yn + $nheight + 1.0}]
foreach net $lower { set bus(n,$net) $ybus; set ybus [expr {$ybus + $pitch}] }
unset -nocomplain bus(n,-)
set ybus [expr {$ybus + 0.3}]
foreach net $upper { set bus(p,$net) $ybus; set ybus [expr {$ybus + $pitch}] }
unset -nocomplain bus(p,-)
set yp [expr {$ybus + 1.0}]

# pmos row: stage 2 load with its cascode, the clamp in its own well on OUT, then the tail units and
# the input pair ABBA between dummies in one well on VDDA
set x 1.62
set groups {}
proc group {net x0 x1 top xm {row p}} { lappend ::groups [list $net $x0 $x1 $top $xm $row] }
proc gap {x xa w} { return [expr {max($x, $xa + $w + 0.62 + 2.0 + 0.62)}] }

# every unit of a device side by side in the pmos row; leaves x after the last, xa at its start, and its sizes
proc units {dev d gate s order} {
    upvar x x xa xa w w l l ng ng m m
    lassign [fingers $dev] w l ng m
    for {set i 0} {$i < $m} {incr i} {
        set xa $x
        set x [unit p $x $::yp $dev $d $gate $s $order p]
    }
}

set x0 $x
units M9 CASCODE VBP VDDA2 {VBP CASCODE VDDA2}
set top [expr {$yp + [height $l $ng]}]
units M10 OUT VBPC CASCODE {VBPC CASCODE OUT VDDA2}
group VDDA2 $x0 [expr {$xa + $w}] $top [expr {$x - 0.65}]
set x [gap $x $xa $w]

set x0 $x
units M11 GNDA2 VCL OUT {VCL GNDA2 OUT}
group OUT $x0 [expr {$xa + $w}] [expr {$yp + [height $l $ng]}] [expr {$x - 0.65}]
set x [gap $x $xa $w]

set x0 $x
units M1 TAIL VBP VDDA {VBP TAIL VDDA}
set top [expr {$yp + [height $l $ng]}]

lassign [fingers M2] w l ng m
set nside [expr {$ng * $m}]
set pattern {}
for {set i 0} {$i < $nside / 2} {incr i} { lappend pattern A B B A }
if {$nside % 2} { lappend pattern A B }
array set drain {A D1 B D2}
array set input {A INP B INN}
set diffs [list $drain([lindex $pattern 0])]
set gates {}
set i 0
foreach f $pattern {
    incr i
    lappend gates $input($f)
    lappend diffs [expr {$i % 2 ? "TAIL" : $drain($f)}]
}
set order {D1 - INP TAIL INN - D2}
set hd [height $l 1]
set hp [height $l [llength $pattern]]
stack p $x $yp $w $l {TAIL TAIL} {TAIL} $order p
stack p $x [expr {$yp + $hd + 0.3}] $w $l $diffs $gates $order p
set x1 [stack p $x [expr {$yp + $hd + $hp + 0.6}] $w $l {TAIL TAIL} {TAIL} $order p]
set top [expr {max($top, $yp + 2 * $hd + $hp + 0.6)}]
group VDDA $x0 [expr {$x + $w}] $top [expr {$x1 - 0.65}]
set pright $x1

# nmos row, right-aligned under the pair: AZ switch on OUT, the mirror, then the input switches
# under the inputs that they short
set units [lrepeat [lindex $size(M12) 3] {M12 OUT AZ GNDA2 {AZ GNDA2 OUT}}]
foreach dev [mirror [list M4 [lindex $size(M4) 3] M5 [lindex $size(M5) 3] M8 [lindex $size(M8) 3]]] {
    switch $dev {
        M4 { lappend units {M4 D1 D1 GNDA {D1 GNDA}} }
        M5 { lappend units {M5 D2 D2 GNDA {D2 GNDA}} }
        M8 { lappend units {M8 OUT D1 GNDA2 {D1 GNDA2 OUT}} }
    }
}
lappend units {*}[lrepeat [lindex $size(M6) 3] {M6 D1 AZ INP {INP - AZ D1}}]
lappend units {*}[lrepeat [lindex $size(M7) 3] {M7 D2 AZ INN {INN - AZ D2}}]
set nwidth 0
foreach u $units {
    lassign $u dev d gate s order
    set nwidth [expr {$nwidth + [width [lindex [fingers $dev] 0] [llength $order]]}]
}
set x [expr {$pright - $nwidth}]
set nleft $x
set mirror_units {}
foreach u $units {
    lassign $u dev d gate s order
    if {$dev in {M4 M5 M8}} { lappend mirror_units $dev }
    set x [unit n $x $yn $dev $d $gate $s $order n]
}
set nright $x

# band limit left of the nmos row, in its own well on GNDA2
lassign [fingers M13] w l ng m
set x [expr {$nleft - $m * [width $w 2] - 2.0}]
set x0 $x
for {set i 0} {$i < $m} {incr i} {
    set xa $x
    set x [unit p $x $yn M13 GNDA2 OUT GNDA2 {OUT GNDA2} n]
}
group GNDA2 $x0 [expr {$xa + $w}] [expr {$yn + [height $l $ng]}] [expr {$x - 0.65}] n
puts "mirror order: $mirror_units"

# wells and their taps
foreach grp $groups {
    lassign $grp net x0 x1 top xm wrow
    set yt [expr {$top + 0.8}]
    set y0 [expr {$wrow eq "p" ? $yp : $yn}]
    tap hvnsd hvnsc $x0 $x1 $xm $yt
    rect nwell [expr {$x0 - 0.62}] [expr {$y0 - 0.62}] [expr {$x1 + 0.62}] [expr {$yt + 0.5 + 0.62}]
    foreach t $tracks {
        lassign $t row tnet tx
        if {$row eq $wrow && $tnet eq $net && $tx > $x0 && $tx <= $xm + 0.01} {
            via1 $tx [expr {$yt + 0.25}]
            if {$row eq "p"} { set welltap($tx) [expr {$yt + 0.4}] }
        }
    }
}
tap hvpsd hvpsc $nleft [expr {$nright - 0.5}] $nright 0.0

# tracks down or up to their channel bus; substrate and well nets on to their tap
foreach t [lsort -unique $tracks] {
    lassign $t row net tx y0 y1
    if {$row eq "n"} {
        if {$net eq "GNDA"} { via1 $tx 0.25; set y0 0.25 }
        rect metal2 [expr {$tx - 0.15}] [expr {$y0 - 0.15}] [expr {$tx + 0.15}] [expr {$bus(n,$net) + 0.15}]
        via2 $tx $bus(n,$net)
        lappend span(n,$net) $tx
    } else {
        if {[info exists welltap($tx)]} { set y1 $welltap($tx) }
        rect metal2 [expr {$tx - 0.15}] [expr {$bus(p,$net) - 0.15}] [expr {$tx + 0.15}] [expr {$y1 + 0.15}]
        via2 $tx $bus(p,$net)
        lappend span(p,$net) $tx
    }
}

# jumpers at the mean of each net's tracks, 1.2 um apart
set cand {}
foreach net $both {
    set xs [concat $span(n,$net) $span(p,$net)]
    lappend cand [list $net [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]]
}
set last -1e9
foreach c [lsort -real -index 1 $cand] {
    lassign $c net xj
    set xj [expr {round(max($xj, $last + 1.2) * 100) / 100.0}]
    set last $xj
    lappend span(n,$net) $xj
    lappend span(p,$net) $xj
    via3 $xj $bus(n,$net)
    via3 $xj $bus(p,$net)
    rect metal4 [expr {$xj - 0.15}] $bus(n,$net) [expr {$xj + 0.15}] $bus(p,$net)
}

# channel buses on metal3, labelled
foreach key [array names span] {
    lassign [split $key ,] row net
    set xs [lsort -real $span($key)]
    set y $bus($row,$net)
    set x1 [expr {max([lindex $xs end], [lindex $xs 0] + 0.5)}]
    rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.15}] [expr {$y + 0.15}]
    if {![info exists labelled($net)]} {
        set labelled($net) 1
        set lx [lindex $xs 0]
        box values [g [expr {$lx - 0.15}]] [g [expr {$y - 0.15}]] [g [expr {$lx + 0.15}]] [g [expr {$y + 0.15}]]
        label $net center metal3
    }
}

select top cell
puts "comparator bbox [box values]"
drc catchup
puts "magic drc count: [drc list count total]"
puts [drc listall why]
gds write $gds
quit -noprompt
