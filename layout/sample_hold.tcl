# device sizes as in the schematic: MOS total width, length and fingers, resistors and
# capacitors width and length (um)
# the generators round widths to 10 nm, so fingers and resistors of 2.125 um come out
# 2.13 um wide and those of 0.6875 um 0.69 um wide
array set size {
    fmc.MM     {34    0.35 16}
    fmc.MCS    {32    0.4  16}
    fmc.MJ     {88    2    176}
    fmc.RJ     {11    40}
    fmc.CM     {66    66}
    fmc.RZ     {1     5}
    fmc.MZ     {4     0.13 2}
    fmc.MHP    {1     0.13 1}
    fmc.MHN    {0.5   0.13 1}
    fmc.MT1    {17    2    34}
    fmc.RT1    {2.125 40}
    fmc.MT2    {17    2    34}
    fmc.RT2    {2.125 40}
    fmc.M1     {24    0.3  4}
    fmc.M2     {24    0.3  4}
    fmc.MRF    {8     0.13 2}
    fmc.MFN    {2     0.13 1}
    fmc.MFP    {4     0.13 1}
    fmc.MN1    {4     0.25 1}
    fmc.MN2    {4     0.25 1}
    fmc.MC1    {8     0.5  1}
    fmc.MC2    {8     0.5  1}
    fmc.MS     {1     0.13 1}
    fmc.MSD    {0.5   0.13 1}
    fmc.MRN    {8     0.13 1}
    fmc.MRP    {8     0.13 1}
    cmff.MCP   {4.25  0.35 2}
    cmff.MCN   {4.25  0.35 2}
    cmff.MKP   {4     0.4  2}
    cmff.MKN   {4     0.4  2}
    cmff.MSP   {2.125 0.35 1}
    cmff.MSN   {2.125 0.35 1}
    cmff.MKS   {4     0.4  2}
    cmff.MD    {4     1    1}
    cmff.MOP   {4     1    1}
    cmff.MON   {4     1    1}
    cmff.MFT   {16    2    32}
    cmff.RFT   {2     40}
    cmff.MFP   {8     0.5  1}
    cmff.MFN   {8     0.5  1}
    cmff.MFR   {16    0.5  2}
    cmff.MFD   {8     2    2}
    cmff.MFOP  {4     2    1}
    cmff.MFON  {4     2    1}
    cmff.MFSP  {4     2    8}
    cmff.RFSP  {0.5   40}
    cmff.MFSN  {4     2    8}
    cmff.RFSN  {0.5   40}
    xbias.MB   {8     2    16}
    xbias.RB   {1     40}
    xbias.MG   {5.5   2    11}
    xbias.RG   {0.6875 40}
    xbias.MR   {2.125 0.35 1}
    xbias.MK   {2     2    4}
    xbias.RK   {0.5   80}
    xbias.MBN  {1     6    1}
    xbias.MCF  {5.5   2    11}
    xbias.RCF  {0.6875 40}
    xbias.MCT  {2     0.4  1}
    xbias.MCB  {0.5   0.8  1}
    top.C1     {25.8  25.8}
    top.C2     {14.1  14.1}
}

# connections: MOS drain gate source body, resistor and capacitor ends (top plate first)
set ports(fmc) {avdd avss x xs g s sb r rb vbp vx vcrf vgj vbn vcas}
set devices(fmc) {
    MM   nmos {nm g avss avss}
    MCS  nmos {x vcas nm avss}
    MJ   pmos {x vbp nj avdd}
    RJ   rppd {avdd nj}
    CM   cmim {g nz}
    RZ   rppd {nz avss}
    MZ   nmos {nz hz avss avss}
    MHP  pmos {hz s avdd avdd}
    MHN  nmos {hz s avss avss}
    MT1  pmos {sa vbp nt1 avdd}
    RT1  rppd {avdd nt1}
    MT2  pmos {sc vbp nt2 avdd}
    RT2  rppd {avdd nt2}
    M1   pmos {d1 xs sa sa}
    M2   pmos {o vx sc sc}
    MRF  pmos {nf vcrf sa sa}
    MFN  nmos {nf avdd sc avss}
    MFP  pmos {nf avss sc avdd}
    MN1  nmos {m1 d1 avss avss}
    MN2  nmos {m2 d1 avss avss}
    MC1  nmos {d1 vbn m1 avss}
    MC2  nmos {o vbn m2 avss}
    MS   nmos {o s g avss}
    MSD  nmos {g sb g avss}
    MRN  nmos {vgj r g avss}
    MRP  pmos {vgj rb g avdd}
}
set ports(cmff) {avdd avss gp gn cpp cpn vcas vbp vgj cmp cmn}
set devices(cmff) {
    MCP  nmos {np gp avss avss}
    MCN  nmos {nn gn avss avss}
    MKP  nmos {cpp vcas np avss}
    MKN  nmos {cpn vcas nn avss}
    MSP  nmos {ns gp avss avss}
    MSN  nmos {ns gn avss avss}
    MKS  nmos {dc vcas ns avss}
    MD   pmos {dc dc avdd avdd}
    MOP  pmos {cpp dc avdd avdd}
    MON  pmos {cpn dc avdd avdd}
    MFT  pmos {ft vbp nft avdd}
    RFT  rppd {avdd nft}
    MFP  pmos {fs gp ft avdd}
    MFN  pmos {fs gn ft avdd}
    MFR  pmos {avss vgj ft avdd}
    MFD  nmos {fs fs avss avss}
    MFOP nmos {cmp fs avss avss}
    MFON nmos {cmn fs avss avss}
    MFSP pmos {cmp vbp nfsp avdd}
    RFSP rppd {avdd nfsp}
    MFSN pmos {cmn vbp nfsn avdd}
    RFSN rppd {avdd nfsn}
}
set ports(xbias) {avdd avss ib vgj vbn vcas}
set devices(xbias) {
    MB   pmos {ib ib nb avdd}
    RB   rppd {avdd nb}
    MG   pmos {vgj ib ng avdd}
    RG   rppd {avdd ng}
    MR   nmos {vgj vgj avss avss}
    MK   pmos {vbn ib nk avdd}
    RK   rppd {avdd nk}
    MBN  nmos {vbn vbn avss avss}
    MCF  pmos {vcas ib nc avdd}
    RCF  rppd {avdd nc}
    MCT  nmos {vcas vcas ns avss}
    MCB  nmos {ns vcas avss avss}
}
set ports(top) {avdd avss ib vgj}
set devices(top) {
    C1   cmim {avdd ib}
    C2   cmim {vgj avss}
}
set instances {
    Xbias xbias {avdd avss ib vgj vbn vcas}
    Xp    fmc   {avdd avss xp xp gp s sb r rb ib vx vcrf vgj vbn vcas}
    Xn    fmc   {avdd avss xn xn gn s sb r rb ib vx vcrf vgj vbn vcas}
    Xcopy cmff  {avdd avss gp gn cpp cpn vcas ib vgj cmp cmn}
    top   top   {avdd avss ib vgj}
}
set cell_ports {avdd avss xp xn s sb r rb ib vx vcrf cpp cpn cmp cmn}

# floorplan, bottom row first: matched groups (abba) with their end dummies in a guard
# ring, and long devices split into parts of a given finger count; a change of device kind
# or well net starts a new segment
set rows {
    {Xp.RJ Xn.RJ Xp.RT1 Xp.RT2 Xn.RT1 Xn.RT2 Xcopy.RFT Xcopy.RFSP Xcopy.RFSN
     Xbias.RB Xbias.RG Xbias.RK Xbias.RCF Xp.RZ Xn.RZ}
    {Xbias.MR Xbias.MBN Xbias.MCT Xbias.MCB
     Xbias.MB Xbias.MG Xbias.MK Xbias.MCF Xcopy.MFSP Xcopy.MFSN}
    {Xcopy.MCP Xcopy.MCN Xcopy.MSP Xcopy.MSN Xcopy.MKP Xcopy.MKN Xcopy.MKS
     Xcopy.MFD Xcopy.MFOP Xcopy.MFON
     Xcopy.MD Xcopy.MOP Xcopy.MON Xcopy.MFP Xcopy.MFN Xcopy.MFR Xcopy.MFT
     {guard dummy {abba Xp.MM Xn.MM} dummy} Xp.MCS Xn.MCS}
    {Xp.MC1 Xp.MN1 Xp.MC2 Xp.MN2 Xp.MS Xp.MSD Xp.MRN Xp.MFN Xp.MZ Xp.MHN
     Xp.MHP Xp.MRP Xp.MFP Xp.MT1 Xp.MT2 Xp.M2 Xp.MRF Xp.M1}
    {{part Xp.MJ 88}}
    {{part Xp.MJ 88}}
    {Xn.MC1 Xn.MN1 Xn.MC2 Xn.MN2 Xn.MS Xn.MSD Xn.MRN Xn.MFN Xn.MZ Xn.MHN
     Xn.MHP Xn.MRP Xn.MFP Xn.MT1 Xn.MT2 Xn.M2 Xn.MRF Xn.M1}
    {{part Xn.MJ 88}}
    {{part Xn.MJ 88}}
}

# capacitor rows, bottom first: the memory capacitors in common centroid, each as eight
# units of the same area, since magic's generator stops at 30 um a side
set cap_rows {
    {Xp.CM Xn.CM Xn.CM Xp.CM Xp.CM Xn.CM Xn.CM Xp.CM}
    {Xn.CM Xp.CM Xp.CM Xn.CM Xn.CM Xp.CM Xp.CM Xn.CM}
    {top.C1 top.C2}
}
set cap_units(fmc.CM) {8 22 24.75}

set out build/layout/sample_hold_magic.gds
set resistor_bar 10.0
set device_gap 0.6
set segment_gap 2.0

# wells on different nets need 1.8 um of pwell between them (NW.b1)
set well_gap 4.0
set guard_width 0.5
set guard_space 0.6
set extblock_margin 0.4
set track_pitch 0.6
set track_width 0.3
set supply_width 0.8
set cap_spacing 2.3
set cap_row_gap 4.0
set column_pitch 0.6
set origin 3.0

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc via {type x y {half 0.1}} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# device list with global nets
foreach {inst sub map} $instances {
    foreach port $ports($sub) net $map {
        set netmap($inst,$port) $net
    }
    foreach {name type nets} $devices($sub) {
        set global {}
        foreach net $nets {
            if {[info exists netmap($inst,$net)]} {
                lappend global $netmap($inst,$net)
            } else {
                lappend global $inst/$net
            }
        }
        set device($inst.$name) [list $type $sub.$name $global]
    }
}

proc device_nets {key} {
    global device
    return [lindex $device($key) 2]
}

proc device_size {key} {
    global device size
    return $size([lindex $device($key) 1])
}

proc device_type {key} {
    global device
    return [lindex $device($key) 0]
}

# segment kind: pmos with its well net, or the rest on the substrate
proc device_kind {key} {
    if {[device_type $key] eq "pmos"} {
        return [list pmos [lindex [device_nets $key] 3]]
    }
    return {sub avss}
}

# place a kit device with its lower left at x y and return its box and the generator's
# labels, which are erased at the end
proc place {generator name x y parameters candidates} {
    global placed_cells
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::$generator $name {*}$parameters doports 1
    select cell $name
    set bounds [box values]
    set cell [instance list celldef $name]
    lappend placed_cells $cell
    load $cell
    select top cell
    set local [box values]
    set dx [expr {[lindex $bounds 0] - [lindex $local 0]}]
    set dy [expr {[lindex $bounds 1] - [lindex $local 1]}]
    set labels {}
    foreach label $candidates {
        box values -999 -999 -999 -999
        findlabel $label
        set found [box values]
        if {[lindex $found 0] != -999} {
            lappend labels $label [expr {[lindex $found 0] + $dx}] [expr {[lindex $found 1] + $dy}]
        }
    }
    load sample_hold
    return [list $bounds $labels]
}

# pins: net, kind (stub on metal2 from below, riser or drop on metal4), x and start y
proc pin {channel net kind x y} {
    global pins
    lappend pins($channel) [list $net $kind $x $y]
}

# gate pads of one run: a metal1 strap, a metal1 tab down to a via stack under the middle
# pad, and a metal4 riser
proc gate_run {channel net pads} {
    set xs [lsort -real [lmap p $pads {lindex $p 0}]]
    set y [lindex [lindex $pads 0] 1]
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    if {[llength $xs] > 1} {
        rect metal1 [expr {$x1 - 0.215}] [expr {$y - 0.105}] [expr {$x2 + 0.215}] [expr {$y + 0.105}]
    }

    # narrow and long fingers bring the strips' metal2 within 0.11 um of the pads, so the
    # stack sits 0.4 um below them
    set xv [lindex $xs [expr {[llength $xs] / 2}]]
    set yv [expr {$y - 0.4}]
    rect metal1 [expr {$xv - 0.15}] [expr {$yv - 0.2}] [expr {$xv + 0.15}] [expr {$y + 0.105}]
    rect metal2 [expr {$xv - 0.15}] [expr {$yv - 0.25}] [expr {$xv + 0.15}] [expr {$yv + 0.25}]
    via via1 $xv $yv
    via_stack $xv $yv
    pin $channel $net riser $xv $yv
}

proc via_stack {x y} {
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    via via2 $x $y
    via via3 $x $y
}

# a MOS group with nets on its strips and gate nets on its fingers
proc mos_group {channel type x y w l nets gates} {
    global instance_count
    set nf [llength $gates]
    set name dev[incr instance_count]
    if {$type eq "nmos"} {set generator sg13_lv_nmos} else {set generator sg13_lv_pmos}
    set candidates {D S G}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend candidates D$k S$k G$k
    }
    lassign [place $generator $name $x $y [list w $w l $l nf $nf topc 0 botc 1 viagate 0] $candidates] \
        bounds labels
    set found {}
    set pads {}
    foreach {label lx ly} $labels {
        if {[string index $label 0] eq "G"} {
            lappend pads [list $lx $ly]
        } else {
            lappend found $lx
            set strip_y $ly
        }
    }
    set pads [lsort -real -index 0 $pads]
    if {[llength $pads] != $nf} {error "$name: [llength $pads] gate pads for $nf fingers"}

    # the generator labels only some of the shared strips, so take them from the pad pitch
    set pitch [expr {$l + 0.38}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {[lindex $pads 0 0] + ($k - 0.5) * $pitch}]
        lappend strips [list $sx $strip_y]
    }
    foreach lx $found {
        set nearest [lindex [lsort -real [lmap s $strips {expr {abs([lindex $s 0] - $lx)}}]] 0]
        if {$nearest > 0.003} {error "$name: strip label at $lx is off the pad pitch"}
    }
    foreach strip $strips net $nets {
        lassign $strip sx sy
        pin $channel $net stub $sx $sy

        # the generator's contact metal on a narrow finger is under the minimum area
        if {$w < 0.4} {
            rect metal1 [expr {$sx - 0.15}] [expr {$sy - 0.105}] [expr {$sx + 0.15}] [expr {$sy + 0.225}]
        }
    }
    set run {}
    set previous ""
    foreach pad $pads net $gates {
        if {$net ne $previous && $run ne ""} {
            gate_run $channel $previous $run
            set run {}
        }
        lappend run $pad
        set previous $net
    }
    gate_run $channel $previous $run
    return $bounds
}

# a device, or a part of it with the given number of fingers
proc mos_device {channel key x y {fingers ""}} {
    global drawn_fingers
    lassign [device_size $key] w l ng
    lassign [device_nets $key] drain gate source
    if {$fingers eq ""} {set fingers $ng}
    incr drawn_fingers($key) $fingers
    set nets {}
    set gates {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend nets [expr {$k % 2 ? $source : $drain}]
    }
    for {set k 0} {$k < $fingers} {incr k} {
        lappend gates $gate
    }
    return [mos_group $channel [device_type $key] $x $y [expr {double($w) / $ng}] $l $nets $gates]
}

# two equal devices sharing their sources, fingers in the order a b b a, repeated
proc abba {channel first second x y} {
    global drawn_fingers
    lassign [device_size $first] w l ng
    lassign [device_size $second] w2 l2 ng2
    if {$w != $w2 || $l != $l2 || $ng != $ng2 || $ng % 2} {
        error "$first and $second are not a pair of equal devices with even fingers"
    }
    lassign [device_nets $first] da ga sa
    lassign [device_nets $second] db gb sb
    if {$sa ne $sb} {error "$first and $second share no source"}
    set nets {}
    set gates {}
    for {set k 0} {$k < $ng / 2} {incr k} {
        lappend nets $da $sa $db $sa
        lappend gates $ga $gb $gb $ga
    }
    lappend nets $da
    incr drawn_fingers($first) $ng
    incr drawn_fingers($second) $ng
    return [mos_group $channel [device_type $first] $x $y [expr {double($w) / $ng}] $l $nets $gates]
}

# a resistor as equal bars in series, joined alternately at top and bottom
proc resistor {channel key x y} {
    global resistor_bar instance_count drawn_units
    lassign [device_size $key] w l
    incr drawn_units($key)
    set l [expr {double($l)}]
    lassign [device_nets $key] first second
    set bars [expr {int(ceil($l / $resistor_bar - 1e-9))}]
    while {abs(round($l / $bars * 200.0) - $l / $bars * 200.0) > 1e-6} {incr bars}
    set name dev[incr instance_count]
    set candidates {R1 R2}
    for {set k 0} {$k < $bars} {incr k} {
        lappend candidates R1_$k R2_$k
    }
    lassign [place rppd $name $x $y [list w [snap $w] l [expr {$l / $bars}] nx $bars bar 0 guard 0] \
        $candidates] bounds labels
    foreach {label lx ly} $labels {
        set at($label) [list $lx $ly]
    }
    for {set k 0} {$k < $bars} {incr k} {
        if {$bars == 1} {set a R1; set b R2} else {set a R1_$k; set b R2_$k}
        if {![info exists at($a)] || ![info exists at($b)]} {error "$name: no ends for bar $k"}
        set pa $at($a)
        set pb $at($b)
        if {[lindex $pa 1] > [lindex $pb 1]} {
            set top($k) $pa
            set bottom($k) $pb
        } else {
            set top($k) $pb
            set bottom($k) $pa
        }
    }
    for {set k 0} {$k < $bars - 1} {incr k} {
        if {$k % 2 == 0} {set end top} else {set end bottom}
        lassign [set ${end}($k)] xa ya
        lassign [set ${end}([expr {$k + 1}])] xb yb
        rect metal2 $xa [expr {$ya - 0.145}] $xb [expr {$ya + 0.145}]
    }
    resistor_end $channel $first bottom {*}$bottom(0)
    set last [expr {$bars - 1}]
    if {$bars % 2} {
        resistor_end $channel $second top {*}$top($last)
    } else {
        resistor_end $channel $second bottom {*}$bottom($last)
    }
    return $bounds
}

proc resistor_end {channel net end x y} {
    if {$end eq "top"} {
        pin $channel $net stub $x $y
    } else {
        rect metal2 [expr {$x - 0.18}] [expr {$y - 0.6}] [expr {$x + 0.18}] [expr {$y + 0.1}]
        via_stack $x [expr {$y - 0.3}]
        pin $channel $net riser $x [expr {$y - 0.3}]
    }
}

# one track for each net of a channel from y up, avss lowest and avdd highest, returning the top
proc lay_tracks {channel y} {
    global pins track track_width track_pitch supply_width
    set nets {}
    foreach p $pins($channel) {
        set net [lindex $p 0]
        if {$net ni {avss avdd} && $net ni $nets} {lappend nets $net}
    }
    set edge [expr {$y - ($track_pitch - $track_width)}]
    foreach net [concat avss $nets avdd] {
        if {$net in {avss avdd}} {set width $supply_width} else {set width $track_width}
        set center [expr {$edge + $track_pitch - $track_width + $width / 2.0}]
        set track($channel,$net) [list $center [expr {$width / 2.0}]]
        set edge [expr {$center + $width / 2.0}]
    }
    return $edge
}

# the device that sets an item's kind: a dummy takes its group's, a ring its first item's
proc item_first {row k} {
    set item [lindex $row $k]
    switch -- [lindex $item 0] {
        guard_open {return [item_first $row [expr {$k + 1}]]}
        dummy {
            set next [lindex $row [expr {$k + 1}]]
            if {[lindex $next 0] eq "abba"} {return [lindex $next 1]}
            return [item_first $row [expr {$k - 1}]]
        }
        abba - part {return [lindex $item 1]}
        default {return $item}
    }
}

# substrate ring around a group, on the segment's tie strip and so on avss
proc guard_ring {x1 y1 x2 y2} {
    global guard_width
    set d $guard_width
    foreach {a b c e} [list $x1 $y1 $x2 [expr {$y1 + $d}]  $x1 [expr {$y2 - $d}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + $d}] $y2  [expr {$x2 - $d}] $y1 $x2 $y2] {
        rect psd $a $b $c $e
        rect psc [expr {$a + 0.17}] [expr {$b + 0.17}] [expr {$c - 0.17}] [expr {$e - 0.17}]
        rect metal1 [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$e - 0.1}]
    }
}

proc dummy {channel type net w l x y} {
    return [mos_group $channel $type $x $y $w $l [list $net $net] [list $net]]
}

load sample_hold
box values 0 0 0 0
set instance_count 0
set placed_cells {}
set device_bottom 1.3
set row_y 2.0

# rows of well segments, each row with its channel of tracks above
set row_index 0
foreach row $rows {
    set x $origin
    set y [expr {$row_y + $device_bottom}]
    set top $y
    set segments {}
    set kind ""
    set guarded 0
    set items {}
    foreach item $row {
        if {[lindex $item 0] eq "guard"} {
            lappend items guard_open {*}[lrange $item 1 end] guard_close
        } else {
            lappend items $item
        }
    }
    set row $items
    for {set k 0} {$k < [llength $row]} {incr k} {
        set item [lindex $row $k]
        if {$item eq "guard_close"} {
            if {$kind ne {sub avss}} {error "row $row_index: a guard ring holds devices off the substrate"}
            set end [expr {$end + $guard_space + $guard_width}]
            guard_ring $guard_x1 $row_y $end [expr {$guard_top + $guard_space + $guard_width}]
            set top [expr {max($top, $guard_top + $guard_space + $guard_width)}]
            set x [expr {$end + $device_gap}]
            set guarded 0
            continue
        }
        set first [item_first $row $k]
        set item_kind [device_kind $first]
        if {$kind eq ""} {
            set start $x
        } elseif {$item_kind ne $kind} {
            lappend segments [list $kind $start $end]
            if {[lindex $kind 0] eq "pmos" && [lindex $item_kind 0] eq "pmos"} {
                set x [expr {$end + $well_gap}]
            } else {
                set x [expr {$end + $segment_gap}]
            }
            set start $x
        }
        set kind $item_kind
        if {$item eq "guard_open"} {
            set guard_x1 $x
            set guard_top $y
            set guarded 1
            set x [expr {$x + $guard_width + $guard_space}]
            continue
        }

        if {$item eq "dummy"} {
            lassign [device_size $first] w l ng
            set bounds [dummy $row_index [device_type $first] [lindex $item_kind 1] \
                [expr {double($w) / $ng}] $l $x $y]
        } elseif {[lindex $item 0] eq "abba"} {
            set bounds [abba $row_index [lindex $item 1] [lindex $item 2] $x $y]
        } elseif {[lindex $item 0] eq "part"} {
            set bounds [mos_device $row_index [lindex $item 1] $x $y [lindex $item 2]]
        } elseif {[device_type $item] eq "rppd"} {
            set bounds [resistor $row_index $item $x $y]
            set bounds [lreplace $bounds 2 2 [expr {[lindex $bounds 2] + $extblock_margin}]]
        } else {
            set bounds [mos_device $row_index $item $x $y]
        }
        set end [lindex $bounds 2]
        set x [expr {$end + $device_gap}]
        if {[lindex $bounds 3] > $top} {set top [lindex $bounds 3]}
        if {$guarded && [lindex $bounds 3] > $guard_top} {set guard_top [lindex $bounds 3]}
    }
    lappend segments [list $kind $start $end]
    set row_info($row_index) [list $row_y $top $end $segments]
    set channel_top [lay_tracks $row_index [expr {$top + 0.5}]]
    set row_y [expr {$channel_top + 1.1}]
    incr row_index
}

# capacitor units dropping both plates to the capacitor channel
set cap_channel mim
foreach row $cap_rows {
    foreach key $row {
        foreach net [device_nets $key] {
            pin $cap_channel $net drop 0 0
        }
    }
}
set plate_y [expr {[lay_tracks $cap_channel [expr {$channel_top + 0.9}]] + 3.5}]
set pins($cap_channel) {}

proc cap_unit {key} {
    global device cap_units
    lassign [device_size $key] w l
    set sub_key [lindex $device($key) 1]
    if {[info exists cap_units($sub_key)]} {
        lassign $cap_units($sub_key) count uw ul
        if {abs($uw * $ul * $count - $w * $l) > 1e-6} {error "$key: units do not add up to its area"}
        return [list $uw $ul]
    }
    return [list $w $l]
}

set max_x 0
set cap_row 0
foreach row $cap_rows {
    set cap_slot 0
    foreach key $row {
        set plate [expr {[lindex [cap_unit $key] 0] + 1.2 + $cap_spacing}]
        if {$plate > $cap_slot} {set cap_slot $plate}
    }
    set slot 0
    set row_height 0
    set bottom_offset [expr {1.0 + 3.6 * $cap_row}]
    set top_offset [expr {$bottom_offset + 2.0}]
    foreach key $row {
        lassign [cap_unit $key] w l
        incr drawn_units($key)
        if {$top_offset + 1.0 > $w + 1.2} {error "$key: no room for the plate tabs of cap row $cap_row"}
        set x [expr {$origin + $slot * $cap_slot}]
        set name dev[incr instance_count]
        lassign [place cap_cmim $name $x $plate_y [list w $w l $l] {}] bounds labels
        lassign [device_nets $key] top_net bottom_net
        set ux [lindex $bounds 0]
        set uy [lindex $bounds 1]

        # bottom plate tab and via4
        set xb [expr {$ux + $bottom_offset}]
        rect metal5 [expr {$xb - 0.5}] [expr {$uy - 1.3}] [expr {$xb + 0.5}] [expr {$uy + 0.3}]
        via via4 $xb [expr {$uy - 0.9}]
        pin $cap_channel $bottom_net drop $xb [expr {$uy - 0.9}]

        # top plate tab, topvia1 and via4
        set xt [expr {$ux + $top_offset}]
        rect metal6 [expr {$xt - 0.82}] [expr {$uy - 2.6}] [expr {$xt + 0.82}] [expr {$uy + 1.6}]
        rect metal5 [expr {$xt - 0.5}] [expr {$uy - 2.9}] [expr {$xt + 0.5}] [expr {$uy - 1.4}]
        via via5 $xt [expr {$uy - 1.9}] 0.31
        via via4 $xt [expr {$uy - 2.6}]
        pin $cap_channel $top_net drop $xt [expr {$uy - 2.6}]

        if {[lindex $bounds 3] - $uy > $row_height} {set row_height [expr {[lindex $bounds 3] - $uy}]}
        if {[lindex $bounds 2] > $max_x} {set max_x [lindex $bounds 2]}
        incr slot
    }
    set plate_y [expr {$plate_y + $row_height + $cap_row_gap}]
    incr cap_row
}
set caps_top [expr {$plate_y - $cap_row_gap}]

# band of metal4 columns right of the rows and capacitors, one for each net in more than one channel
set channels [concat [lsort -integer [array names pins -regexp {^[0-9]+$}]] $cap_channel]
foreach channel $channels {
    foreach p $pins($channel) {
        set net [lindex $p 0]
        if {![info exists net_channels($net)] || $channel ni $net_channels($net)} {
            lappend net_channels($net) $channel
        }
    }
}
foreach {index info} [array get row_info] {
    lassign $info y0 y1 x_end
    if {$x_end + 1.5 > $max_x} {set max_x [expr {$x_end + 1.5}]}
}
set column_x [expr {$max_x + 1.0}]
set column_nets {}

# the memory gates' columns are kept apart, each with a supply beside it
set names [lsort [array names net_channels]]
set names [concat gp avdd avss gn [lsearch -all -inline -not -regexp $names {^(gp|gn|avdd|avss)$}]]
foreach net $names {
    if {[llength $net_channels($net)] > 1} {
        lappend column_nets $net
        set column($net) $column_x
        set column_x [expr {$column_x + $column_pitch}]
    }
}
set ring_x2 [expr {$column_x + 1.0}]
set ring_y2 [expr {$caps_top + 1.5}]

# a tie strip under each segment, in an nwell for pmos, with a stub to its well net's track
foreach index [lsort -integer [array names row_info]] {
    lassign $row_info($index) y0 y1 x_end segments
    foreach segment $segments {
        lassign $segment kind x1 x2
        lassign $kind type net
        if {$type eq "pmos"} {
            rect nwell [expr {$x1 - 0.8}] [expr {$y0 - 0.4}] [expr {$x2 + 0.9}] [expr {$y1 + 0.3}]
            set diffusion nsd
            set contact nsc
        } else {
            set diffusion psd
            set contact psc
        }
        rect $diffusion [expr {$x1 - 0.4}] $y0 [expr {$x2 + 0.6}] [expr {$y0 + 0.5}]
        rect $contact [expr {$x1 - 0.23}] [expr {$y0 + 0.17}] [expr {$x2 + 0.43}] [expr {$y0 + 0.33}]
        rect metal1 [expr {$x1 - 0.3}] [expr {$y0 + 0.1}] [expr {$x2 + 0.5}] [expr {$y0 + 0.4}]
        set xv [expr {$x2 + 0.35}]
        via via1 $xv [expr {$y0 + 0.25}]
        rect metal2 [expr {$xv - 0.1}] [expr {$y0 + 0.05}] [expr {$xv + 0.1}] [expr {$y0 + 0.45}]
        pin $index $net stub $xv [expr {$y0 + 0.25}]
    }
}

# substrate ring on avss around the core, joined to every avss track at the left
foreach {x1 y1 x2 y2} [list 0 0 $ring_x2 0.8  0 [expr {$ring_y2 - 0.8}] $ring_x2 $ring_y2 \
        0 0 0.8 $ring_y2  [expr {$ring_x2 - 0.8}] 0 $ring_x2 $ring_y2] {
    rect psd $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list 0.17 0.17 [expr {$ring_x2 - 0.17}] 0.63 \
        0.17 [expr {$ring_y2 - 0.63}] [expr {$ring_x2 - 0.17}] [expr {$ring_y2 - 0.17}] \
        0.17 0.17 0.63 [expr {$ring_y2 - 0.17}] \
        [expr {$ring_x2 - 0.63}] 0.17 [expr {$ring_x2 - 0.17}] [expr {$ring_y2 - 0.17}]] {
    rect psc $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
}
foreach channel $channels {
    if {[info exists track($channel,avss)]} {
        set ty [lindex $track($channel,avss) 0]
        via via1 0.4 $ty
        via via2 0.4 $ty
        rect metal2 0.25 [expr {$ty - 0.25}] 0.55 [expr {$ty + 0.25}]
        lappend pins($channel) [list avss ring 0.4 $ty]
    }
}

# tracks with the stubs, risers and drops that land on them
foreach channel $channels {
    foreach p $pins($channel) {
        lassign $p net kind x y
        lappend span($channel,$net) $x
    }
    foreach key [array names span $channel,*] {
        set net [lindex [split $key ,] 1]
        if {[info exists column($net)]} {lappend span($key) $column($net)}
        set xs [lsort -real $span($key)]
        lassign $track($key) ty half
        rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$ty - $half}] [expr {[lindex $xs end] + 0.3}] [expr {$ty + $half}]
        if {[info exists column($net)]} {
            via via3 $column($net) $ty
            lappend column_span($net) $ty
        }
        if {$net in $cell_ports && ![info exists labelled($net)]} {
            set labelled($net) 1
            set lx [expr {[lindex $xs 0] - 0.1}]
            box values [snap $lx] [snap $ty] [snap $lx] [snap $ty]
            label $net c metal3
        }
    }
    foreach p $pins($channel) {
        lassign $p net kind x y
        set ty [lindex $track($channel,$net) 0]
        switch $kind {
            stub {
                rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$ty + 0.15}]
                via via2 $x $ty
            }
            riser {
                rect metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.2}]
                via via3 $x $ty
            }
            drop {
                rect metal4 [expr {$x - 0.15}] [expr {$ty - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.15}]
                via via3 $x $ty
            }
        }
    }
}
foreach net $column_nets {
    set ys [lsort -real $column_span($net)]
    set x $column($net)
    rect metal4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.2}]
}

# every schematic device drawn once, with all its fingers or units
foreach key [lsort [array names device]] {
    lassign [device_size $key] w l ng
    switch [device_type $key] {
        rppd {set want 1; set have drawn_units}
        cmim {
            set want 1
            set sub_key [lindex $device($key) 1]
            if {[info exists cap_units($sub_key)]} {set want [lindex $cap_units($sub_key) 0]}
            set have drawn_units
        }
        default {set want $ng; set have drawn_fingers}
    }
    if {![info exists ${have}($key)] || [set ${have}($key)] != $want} {
        error "$key: drawn [expr {[info exists ${have}($key)] ? [set ${have}($key)] : 0}] of $want"
    }
}

# the generators' port labels would name nets inside the cells
foreach cell [lsort -unique $placed_cells] {
    load $cell
    select top cell
    erase labels
}
load sample_hold
select top cell
puts "sample_hold: [box values] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
