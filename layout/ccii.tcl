# ---------------------------------------------------------------------------
# ccii.tcl    Magic layout of the CCII+ current conveyor
# ---------------------------------------------------------------------------

# ===========================================================================
# Devices
# ===========================================================================
# MOS rows are drain gate source bulk, w l in um, ng fingers. The cap_cmim
# rows are top plate, bottom plate and the resistor rows are both ends.

set devices {
    XMB1   nmos  IB    IB    VSS   VSS    10    2     1
    XMB2   nmos  PB    IB    VSS   VSS    5     2     1
    XMB3   pmos  PB    PB    VDD   VDD    20    2     1
    XMB4   pmos  NCB   PB    VDD   VDD    10    2     1
    XMB5   nmos  NCB   NCB   VSS   VSS    0.75  2     1
    XMB6   nmos  PCB   IB    VSS   VSS    2.5   2     1
    XMB7   pmos  PCB   PCB   VDD   VDD    1.5   2     1
    XMB8   nmos  SWB   IB    VSS   VSS    2.5   2     1
    XMB9   pmos  SWM   SWM   VDD   VDD    120   1     6
    XMB10  pmos  SWB   SWB   SWM   SWM    120   1     6
    XMB11  pmos  ABN   PB    VDD   VDD    10    2     1
    XMB12  nmos  ABN   ABN   ABNM  VSS    1     0.5   1
    XMB13  nmos  ABNM  ABNM  VSS   VSS    5.3   0.45  2
    XMB14  nmos  ABP   IB    VSS   VSS    2.5   2     1
    XMB15  pmos  ABP   ABP   ABPM  VDD    2.5   0.5   1
    XMB16  pmos  ABPM  ABPM  VDD   VDD    16    0.4   2
    XMB17  pmos  NCO   PB    VDD   VDD    10    2     1
    XMB18  nmos  NCO   NCO   NCM   VSS    4     1     1
    XMB21  nmos  NCM   NCO   VSS   VSS    1.5   1     1
    XMB19  nmos  PCO   IB    VSS   VSS    2.5   2     1
    XMB20  pmos  PCO   PCO   PCM   VDD    12    0.8   1
    XMB22  pmos  PCM   PCO   VDD   VDD    4     0.8   1
    XMPT   pmos  TP    PB    VDD   VDD    80    2     8
    XMP1   pmos  FNR   Y     TP    VDD    120   0.5   12
    XMP2   pmos  FNL   XS    TP    VDD    120   0.5   12
    XMSW   pmos  SWD   SWB   TP    VDD    40    0.5   4
    XMSK   pmos  SWD   PB    VDD   VDD    2     2     1
    XMSXL  pmos  FNL   VSS   SWD   VDD    20    4     4
    XMSXR  pmos  FNR   VSS   SWD   VDD    20    4     4
    XMSXD  pmos  SWN   VSS   SWD   VDD    8     4     2
    XMSD   nmos  SWN   SWN   VSS   VSS    5     2     4
    XMNT   nmos  TN    SWN   VSS   VSS    27.5  2     4
    XMSC   nmos  SWP   SWN   VSS   VSS    1.25  2     1
    XMSP   pmos  SWP   SWP   VDD   VDD    5     4     1
    XMSL   pmos  FNL   SWP   VDD   VDD    9.5   4     2
    XMSR   pmos  FNR   SWP   VDD   VDD    9.5   4     2
    XMN1   nmos  FPR   Y     TN    VSS    48    0.8   6
    XMN2   nmos  FPL   XS    TN    VSS    48    0.8   6
    XMP3   pmos  FPL   DLT   VDD   VDD    40    1     4
    XMP4   pmos  FPR   DLT   VDD   VDD    40    1     4
    XMPC3  pmos  DLT   PCB   FPL   VDD    20    0.5   2
    XMPC4  pmos  GP    PCB   FPR   VDD    20    0.5   2
    XMN3   nmos  FNL   IB    VSS   VSS    20.3  2     2
    XMN4   nmos  FNR   IB    VSS   VSS    20.3  2     2
    XMNC3  nmos  DLB   NCB   FNL   VSS    10    0.5   1
    XMNC4  nmos  GN    NCB   FNR   VSS    10    0.5   1
    XMFP   pmos  DLB   ABP   DLT   VDD    5     0.5   1
    XMFN   nmos  DLT   ABN   DLB   VSS    2     0.5   1
    XMABP  pmos  GN    ABP   GP    VDD    5     0.5   1
    XMABN  nmos  GP    ABN   GN    VSS    2     0.5   1
    XMPO   pmos  XPI   GP    VDD   VDD    384   0.4   32
    XMPOC  pmos  X     PCO   XPI   VDD    576   0.8   48
    XMNOC  nmos  X     NCO   XNI   VSS    256   1     16
    XMNO   nmos  XNI   GN    VSS   VSS    128   0.45  16
    XMPZ   pmos  ZPI   GP    VDD   VDD    384   0.4   32
    XMPZC  pmos  Z     PCO   ZPI   VDD    576   0.8   48
    XMNZC  nmos  Z     NCO   ZNI   VSS    256   1     16
    XMNZ   nmos  ZNI   GN    VSS   VSS    128   0.45  16
    XCCP   cmim  X     CPX   -     -      30    30    1
    XCCN   cmim  X     CNX   -     -      30    30    1
    XRZP   pmos  CPX   ABP   GP    VDD    48    0.5   4
    XRZN   nmos  CNX   ABN   GN    VSS    20    0.5   2
}

# ===========================================================================
# Placement
# ===========================================================================
# Rows run from the bottom up. Each has its kind, the net of its tie strip
# (the well net of a p row) or - for none, and the side its drains leave on.
# A token |NET starts a new well and tie segment on NET within the row. A device name stands for one unit of it, and a device split over
# several units gets its fingers shared out evenly. A dummy copies the size
# of its neighbour and has every terminal on its bulk.

set rows {
    nbias   n  VSS  up    {MB1 MB2 MB6 MB14 MB19 MB8 MB5 MB12 MB13 MB18 MB21 MSD MNT MSC}
    nfold   n  VSS  up    {dummy MN1 MN2 MN2 MN1 MN1 MN2 MN2 MN1 MN1 MN2 MN2 MN1 dummy
                           dummy MN3 MN4 MN4 MN3 dummy MNC3 MNC4 MFN MABN RZN}
    pfold   p  VDD  down  {dummy MP3 MP4 MP4 MP3 dummy MPC3 MPC4 MPT RZP MSL MSP MSR}
    pinput  p  VDD  down  {MSW dummy MP1 MP2 MP2 MP1 MP1 MP2 MP2 MP1 MP1 MP2 MP2 MP1 dummy MSW}
    psplit  p  VDD  down  {dummy MSXL MSXR MSXL MSXR MSXD MSXD MSXR MSXL MSXR MSXL dummy}
    pbias   p  VDD  down  {MB3 MB4 MB7 MB11 MB17 MB20 MB22 MB15 MB16 MFP MABP MSK
                           MB9 |SWM MB10}
    nout    n  VSS  up    {dummy MNO MNZ MNZ MNO MNO MNZ MNZ MNO dummy}
    ncas    n  VSS  up    {dummy MNOC MNZC MNZC MNOC MNOC MNZC MNZC MNOC dummy}
    pcas1   p  VDD  down  {dummy MPOC MPZC MPZC MPOC MPOC MPZC MPZC MPOC MPOC MPZC MPZC MPOC dummy}
    pcas2   p  VDD  down  {dummy MPOC MPZC MPZC MPOC MPOC MPZC MPZC MPOC MPOC MPZC MPZC MPOC dummy}
    pout    p  VDD  down  {dummy MPO MPZ MPZ MPO MPO MPZ MPZ MPO MPO MPZ MPZ MPO MPO MPZ MPZ MPO dummy}
    miller  c  -    -     {CCP CCN}
}

set ports {Y X XS Z IB VDD VSS}

# ===========================================================================
# Drawing rules
# ===========================================================================
# Lengths in um. The finger pitch of the kit's hv MOS generator is l + 0.38,
# and with the bottom gate contact left off it centres the contacts 0.095 um
# below the cell origin.

array set rule {
    row_left      3.0
    unit_gap      1.0
    contact_drop  0.095
    wire          0.2
    via           0.2
    via_end       0.045
    track_gap     0.3
    half_gap      0.2
    row_margin    0.5
    channel_min   3.0
    well_gap      6.0
    tie_gap       0.6
    tie_height    0.44
    well_margin   0.62
}

array set wide  {VDD 0.6 VSS 0.6}
array set trunk {VDD 1.5 VSS 1.5}
set track_width 0.3

# ===========================================================================
# Helpers
# ===========================================================================

proc fmt {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc paint_rect {layer x0 y0 x1 y1} {
    box [fmt $x0]um [fmt $y0]um [fmt $x1]um [fmt $y1]um
    paint $layer
}

proc via_at {layer x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y {orient 0}} {
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    getcell $cell $orient child 0 0
}

# ===========================================================================
# Device table
# ===========================================================================

foreach {name kind n1 n2 n3 n4 w l ng} $devices {
    set key [string range $name 1 end]
    set device($key) [list $kind $n1 $n2 $n3 $n4 $w $l $ng]
    set units($key) 0
}

foreach {row kind net side tokens} $rows {
    foreach token $tokens {
        if {$token eq "dummy" || [string index $token 0] eq "|"} continue
        if {![info exists device($token)]} {error "row $row places $token, which the table lacks"}
        incr units($token)
    }
}

foreach key [array names device] {
    lassign $device($key) kind n1 n2 n3 n4 w l ng
    if {$units($key) == 0} {error "device $key is not placed"}
    if {$ng % $units($key) != 0} {error "device $key: $ng fingers do not split into $units($key) units"}
}

# ===========================================================================
# Units
# ===========================================================================
# Each unit is one generated cell. Its pins are wire stubs on Metal2 (Metal4
# for the capacitor plates) that leave the unit towards the row's drain side
# (drains) or the other side (sources, gate and ties). The cell is mirrored
# as needed to put its gate contact bar on the source side, so no drain stub
# crosses a gate. The outer contacts of a unit are sources, so the drains
# sit inside and neighbouring units face each other with sources.

proc mos_cell {type wf l nf} {
    return [magic::gencell_makecell sg13g2::sg13_hv_$type w $wf l $l nf $nf \
        guard 0 topc 1 botc 0 conn_gates 1 full_metal 1 \
        viasrc 30 viadrn 30 viagate 0 doports 0]
}

set rowindex 0
foreach {row kind net side tokens} $rows {
    set list {}
    set well $net
    set count [llength $tokens]
    for {set i 0} {$i < $count} {incr i} {
        set token [lindex $tokens $i]
        if {[string index $token 0] eq "|"} {
            set well [string range $token 1 end]
            lappend list [list well $well]
        } elseif {$token eq "dummy"} {
            set model ""
            for {set k 1} {$k < $count && $model eq ""} {incr k} {
                foreach j [list [expr {$i + $k}] [expr {$i - $k}]] {
                    set other [lindex $tokens $j]
                    if {$model eq "" && [info exists device($other)]} {set model $other}
                }
            }
            lassign $device($model) type n1 n2 n3 n4 w l ng
            set bulk [expr {$type eq "nmos" ? "VSS" : $well}]
            lappend list [list dummy $type $bulk $bulk $bulk $bulk [expr {double($w) / $ng}] $l 1]
        } else {
            lassign $device($token) type n1 n2 n3 n4 w l ng
            set nf [expr {$ng / $units($token)}]
            lappend list [list $token $type $n1 $n2 $n3 $n4 [expr {double($w) / $ng}] $l $nf]
        }
    }
    set rowunits($rowindex) $list
    set rowkind($rowindex) $kind
    set rownet($rowindex) $net
    set rowside($rowindex) $side
    set rowname($rowindex) $row
    incr rowindex
}
set rowcount $rowindex

# ===========================================================================
# Horizontal placement and pins
# ===========================================================================

proc unit_half {unit} {
    lassign $unit token type d g s b wf l nf
    switch $type {
        nmos - pmos {return [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]}
        rppd        {return [expr {$l / 2.0 + 1.2}]}
        cmim        {return [expr {$wf / 2.0 + 1.8}]}
    }
}

set pins {}
set cellwidth 0

for {set r 0} {$r < $rowcount} {incr r} {
    set flip [expr {$rowside($r) eq "down" ? -1 : 1}]
    set drainside [expr {$flip > 0 ? "up" : "down"}]
    set sourceside [expr {$flip > 0 ? "down" : "up"}]
    set x $rule(row_left)
    set top 0.0
    set bottom 0.0
    set placed {}
    set segments {}
    set segstart $x
    set segnet $rownet($r)
    foreach unit $rowunits($r) {
        lassign $unit token type d g s b wf l nf
        if {$token eq "well"} {
            lappend segments [list $segstart [expr {$x - $rule(unit_gap)}] $segnet]
            set x [expr {$x - $rule(unit_gap) + $rule(well_gap)}]
            set segstart $x
            set segnet $type
            continue
        }
        set half [unit_half $unit]
        set cx [expr {$x + $half}]
        switch $type {
            nmos - pmos {
                set pitch [expr {$l + 0.38}]
                set cell [mos_cell [string index $type 0]mos $wf $l $nf]
                set ys [expr {$flip * $rule(contact_drop)}]
                for {set i 0} {$i <= $nf} {incr i} {
                    set sx [expr {$cx + ($i - $nf / 2.0) * $pitch}]
                    if {$i % 2 == 0} {
                        lappend pins [list $r $sourceside $s $sx $ys m2]
                    } else {
                        lappend pins [list $r $drainside $d $sx $ys m2]
                    }
                }
                set gx [expr {$cx + (0.5 - $nf / 2.0) * $pitch + 0.05}]
                set gy [expr {-$flip * ($wf / 2.0 + 0.245)}]
                lappend pins [list $r $sourceside $g $gx $gy m2 gate]
                set top [expr {max($top, $wf / 2.0 + $rule(contact_drop))}]
                set bottom [expr {max($bottom, $wf / 2.0 + 0.45)}]
                lappend placed [list $cell $cx 0 [expr {$flip > 0 ? "v" : "0"}]]
            }
            rppd {
                set cell [magic::gencell_makecell sg13g2::rppd w $wf l $l bar 0 doports 0]
                set end [expr {$l / 2.0 + 0.28}]
                lappend pins [list $r down $d [expr {$cx - $end}] 0.0 m2]
                lappend pins [list $r down $g [expr {$cx + $end}] 0.0 m2]
                set top [expr {max($top, 1.3)}]
                set bottom [expr {max($bottom, 1.3)}]
                lappend placed [list $cell $cx 0 90]
            }
            cmim {
                set cell [magic::gencell_makecell sg13g2::cap_cmim w $wf l $l doports 0]
                set plate [expr {$wf / 2.0 + 0.8}]
                lappend pins [list $r down $d [expr {$cx - 5.0}] [expr {-$plate - 3.6}] m4 top]
                lappend pins [list $r down $g [expr {$cx + 5.0}] [expr {-$plate - 1.6}] m4 bottom]
                set top [expr {max($top, $plate + 0.5)}]
                set bottom [expr {max($bottom, $plate + 4.0)}]
                lappend placed [list $cell $cx $plate 0 cmim]
            }
        }
        set x [expr {$cx + $half + $rule(unit_gap)}]
    }
    set rowplaced($r) $placed
    set rowright($r) [expr {$x - $rule(unit_gap)}]
    set rowsegments($r) [concat $segments [list [list $segstart $rowright($r) $segnet]]]
    set cellwidth [expr {max($cellwidth, $rowright($r) + 1.5)}]
    puts "row $rowname($r): [fmt $rowright($r)] um"

    # tie strips on both sides of each well segment, with their vias on the left
    set rowtie($r) {}
    if {$rownet($r) ne "-"} {
        foreach side [list -1 1] edge [list $bottom $top] direction [list $sourceside $drainside] {
            set near [expr {$edge + $rule(tie_gap)}]
            set far [expr {$near + $rule(tie_height)}]
            set sign [expr {$side * $flip}]
            lappend rowtie($r) [lsort -real [list [expr {$sign * $near}] [expr {$sign * $far}]]]
            foreach segment $rowsegments($r) {
                lassign $segment start end tienet
                lappend pins [list $r $direction $tienet [expr {$start - 1.2}] \
                    [expr {$sign * ($near + $far) / 2.0}] m2 tie]
            }
        }
        set bottom [expr {$bottom + $rule(tie_gap) + $rule(tie_height)}]
        set top [expr {$top + $rule(tie_gap) + $rule(tie_height)}]
        if {$rowkind($r) eq "p"} {
            set bottom [expr {$bottom + $rule(well_margin)}]
            set top [expr {$top + $rule(well_margin)}]
        }
    }
    if {$flip < 0} {lassign [list $top $bottom] bottom top}
    set rowtop($r) [expr {$top + $rule(row_margin)}]
    set rowbottom($r) [expr {$bottom + $rule(row_margin)}]
}

# ===========================================================================
# Channels
# ===========================================================================
# Channel c lies under row c. Its lower half takes the upward pins of the
# row below and its upper half the downward pins of the row above, so
# the stubs from either side never meet. A net has one track in each half
# it reaches.

proc width_of {net} {
    global wide track_width
    if {[info exists wide($net)]} {return $wide($net)}
    return $track_width
}

foreach pin $pins {
    lassign $pin r direction net px
    if {$direction eq "up"} {
        set key [list [expr {$r + 1}] lower]
    } else {
        set key [list $r upper]
    }
    if {![info exists span($net,$key)]} {lappend halves($net) $key}
    lappend span($net,$key) $px
}

# ===========================================================================
# Trunks
# ===========================================================================
# A net with tracks in more than one half gets one Metal4 trunk, placed at
# the free column nearest the middle of its pins. Columns are booked in
# channel units, a half counting as a quarter off its channel. The trunks of
# Y and XS, and of X and Z, keep 4 um apart to limit their coupling.

array set apart {Y XS XS Y X Z Z X}

proc half_position {key} {
    lassign $key c half
    return [expr {$half eq "lower" ? $c - 0.25 : $c + 0.25}]
}

proc column_free {net x width low high} {
    global trunkuse apart
    foreach used $trunkuse {
        lassign $used ux uwidth ulow uhigh unet
        set space 0.4
        if {[info exists apart($net)] && $apart($net) eq $unet} {set space 4.0}
        if {abs($x - $ux) < ($width + $uwidth) / 2.0 + $space && $low < $uhigh + 0.6 && $high > $ulow - 0.6} {
            return 0
        }
    }
    return 1
}

set trunkuse {}
foreach pin $pins {
    lassign $pin r direction net px py layer
    if {$layer ne "m4"} continue
    set position [expr {$r + 0.25}]
    lappend trunkuse [list $px 0.3 $position [expr {$position + 0.5}] $net]
}

foreach net [lsort [array names halves]] {
    if {[llength $halves($net)] < 2} continue
    set xs {}
    set positions {}
    foreach key $halves($net) {
        set xs [concat $xs $span($net,$key)]
        lappend positions [half_position $key]
    }
    set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set width [expr {[info exists trunk($net)] ? $trunk($net) : $track_width}]
    set low [tcl::mathfunc::min {*}$positions]
    set high [tcl::mathfunc::max {*}$positions]
    set found ""
    for {set k 0} {$k < 800 && $found eq ""} {incr k} {
        foreach x [list [expr {$middle + $k * 0.2}] [expr {$middle - $k * 0.2}]] {
            if {$found eq "" && $x > 1.0 && $x < $cellwidth - 1.0 && [column_free $net $x $width $low $high]} {
                set found $x
            }
        }
    }
    if {$found eq ""} {error "no column for the trunk of $net"}
    lappend trunkuse [list $found $width $low $high $net]
    set trunkx($net) $found
    foreach key $halves($net) {lappend span($net,$key) $found}
}

# ===========================================================================
# Track packing
# ===========================================================================
# Tracks of one half are packed into lanes, nearest the row first. Z and Y
# get lanes of their own next to the rows, so their stubs cross no other
# track, and X and XS lanes of their own at the middle of the channel, which
# keeps Z off X and Y off XS. The other nets share lanes where their spans
# leave 0.5 um between them.

set nearnets {Z Y}
set farnets {XS X}

foreach net [lsort [array names halves]] {
    foreach key $halves($net) {
        set x0 [expr {[tcl::mathfunc::min {*}$span($net,$key)] - 0.2}]
        set x1 [expr {max([tcl::mathfunc::max {*}$span($net,$key)] + 0.2, $x0 + 1.0)}]
        set extent($net,$key) [list $x0 $x1]
        lappend members($key) $net
    }
}

proc pack {key} {
    global members extent nearnets farnets
    set nets $members($key)
    set near {}
    foreach net $nearnets {if {[lsearch -exact $nets $net] >= 0} {lappend near $net}}
    set far {}
    foreach net $farnets {if {[lsearch -exact $nets $net] >= 0} {lappend far $net}}
    set middle {}
    foreach net $nets {
        if {[lsearch -exact [concat $nearnets $farnets] $net] < 0} {
            lappend middle [list $net [lindex $extent($net,$key) 0]]
        }
    }
    set lanes {}
    foreach net $near {lappend lanes [list $net]}
    set shared {}
    foreach item [lsort -real -index 1 $middle] {
        set net [lindex $item 0]
        lassign $extent($net,$key) x0 x1
        set placed 0
        for {set i 0} {$i < [llength $shared] && !$placed} {incr i} {
            set fits 1
            foreach other [lindex $shared $i] {
                lassign $extent($other,$key) o0 o1
                if {$x0 < $o1 + 0.5 && $x1 > $o0 - 0.5} {set fits 0}
            }
            if {$fits} {
                lset shared $i [concat [lindex $shared $i] [list $net]]
                set placed 1
            }
        }
        if {!$placed} {lappend shared [list $net]}
    }
    set lanes [concat $lanes $shared]
    foreach net $far {lappend lanes [list $net]}
    return $lanes
}

proc lane_width {lane} {
    set width 0.0
    foreach net $lane {set width [expr {max($width, [width_of $net])}]}
    return $width
}

# ===========================================================================
# Vertical placement
# ===========================================================================

set y 0.0
for {set c 0} {$c <= $rowcount} {incr c} {
    set start $y
    set key [list $c lower]
    if {[info exists members($key)]} {
        foreach lane [pack $key] {
            set width [lane_width $lane]
            set y [expr {$y + $rule(track_gap) + $width / 2.0}]
            foreach net $lane {set track($net,$key) $y}
            set y [expr {$y + $width / 2.0}]
        }
    }
    set y [expr {$y + $rule(half_gap)}]
    set key [list $c upper]
    if {[info exists members($key)]} {
        foreach lane [lreverse [pack $key]] {
            set width [lane_width $lane]
            set y [expr {$y + $rule(track_gap) + $width / 2.0}]
            foreach net $lane {set track($net,$key) $y}
            set y [expr {$y + $width / 2.0}]
        }
    }
    set y [expr {max($y + $rule(track_gap), $start + $rule(channel_min))}]
    if {$c < $rowcount} {
        set rowy($c) [expr {$y + $rowbottom($c)}]
        set y [expr {$rowy($c) + $rowtop($c)}]
    }
}
set cellheight $y

# ===========================================================================
# Drawing
# ===========================================================================

load ccii

# units, wells and tie strips
for {set r 0} {$r < $rowcount} {incr r} {
    set yr $rowy($r)
    foreach item $rowplaced($r) {
        lassign $item cell cx extra orient
        place $cell $cx $yr $orient
    }
    if {$rownet($r) eq "-"} continue
    if {$rowkind($r) eq "p"} {
        set diff hvnsd
        set contact hvnsc
    } else {
        set diff hvpsd
        set contact hvpsc
    }
    foreach segment $rowsegments($r) {
        lassign $segment start end tienet
        set x0 [expr {$start - 0.6}]
        set x1 [expr {$end + 0.3}]
        if {$rowkind($r) eq "p"} {
            paint_rect nwell [expr {$x0 - 1.6 - $rule(well_margin)}] [expr {$yr - $rowbottom($r) + $rule(row_margin)}] \
                [expr {$x1 + $rule(well_margin)}] [expr {$yr + $rowtop($r) - $rule(row_margin)}]
        }
        foreach strip $rowtie($r) {
            lassign $strip low high
            set b [expr {$yr + $low}]
            set t [expr {$yr + $high}]
            paint_rect $diff $x0 $b $x1 $t
            paint_rect $contact [expr {$x0 + 0.07}] [expr {$b + 0.07}] [expr {$x1 - 0.07}] [expr {$t - 0.07}]
            paint_rect metal1 [expr {$x0 - 1.0}] [expr {$b + 0.07}] [expr {$x0 + 0.07}] [expr {$t - 0.07}]
        }
    }
}

# pin stubs
foreach pin $pins {
    lassign $pin r direction net px py layer role
    set y0 [expr {$rowy($r) + $py}]
    if {$direction eq "up"} {
        set ty $track($net,[list [expr {$r + 1}] lower])
    } else {
        set ty $track($net,[list $r upper])
    }
    set half [expr {$rule(wire) / 2.0}]
    set reach [expr {$rule(via) / 2.0 + $rule(via_end)}]
    set low [expr {min($y0, $ty) - $reach}]
    set high [expr {max($y0, $ty) + $reach}]
    if {$layer eq "m2"} {
        if {$role eq "gate"} {
            paint_rect metal1 [expr {$px - 0.15}] [expr {$y0 - 0.105}] [expr {$px + 0.15}] [expr {$y0 + 0.105}]
        }
        if {$role eq "gate" || $role eq "tie"} {
            via_at via1 $px $y0
        }
        paint_rect metal2 [expr {$px - $half}] $low [expr {$px + $half}] $high
        via_at via2 $px $ty
    } else {
        paint_rect metal4 [expr {$px - 0.15}] [expr {$ty - 0.2}] [expr {$px + 0.15}] [expr {$y0 + 0.2}]
        via_at via3 $px $ty
    }
}

# capacitor plate taps
for {set r 0} {$r < $rowcount} {incr r} {
    foreach item $rowplaced($r) {
        lassign $item cell cx plate orient type
        if {$type ne "cmim"} continue
        set yr $rowy($r)
        foreach pin $pins {
            lassign $pin pr direction net px py layer role
            if {$pr != $r || abs($px - $cx) > $plate} continue
            set y0 [expr {$yr + $py}]
            if {$role eq "bottom"} {
                paint_rect metal5 [expr {$px - 0.5}] [expr {$y0 - 0.5}] [expr {$px + 0.5}] [expr {$yr - $plate + 0.5}]
                via_at via4 $px $y0 0.3
            } elseif {$role eq "top"} {
                paint_rect metal6 [expr {$px - 1.0}] [expr {$y0 + 0.8}] [expr {$px + 1.0}] [expr {$yr - $plate + 1.8}]
                via_at via5 $px [expr {$y0 + 1.5}] 0.62
                paint_rect metal5 [expr {$px - 0.5}] [expr {$y0 - 0.5}] [expr {$px + 0.5}] [expr {$y0 + 2.0}]
                via_at via4 $px $y0 0.3
            }
        }
    }
}

# trunks
foreach net [lsort [array names trunkx]] {
    set ys {}
    foreach key $halves($net) {lappend ys $track($net,$key)}
    set width [expr {[info exists trunk($net)] ? $trunk($net) : $track_width}]
    set x $trunkx($net)
    paint_rect metal4 [expr {$x - $width / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$x + $width / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    foreach y $ys {via_at via3 $x $y}
}

# tracks
foreach net [lsort [array names halves]] {
    set width [width_of $net]
    foreach key $halves($net) {
        lassign $extent($net,$key) x0 x1
        set y $track($net,$key)
        paint_rect metal3 $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
    }
}

# port labels on the first track of each port
set index 1
foreach net $ports {
    set key [lindex $halves($net) 0]
    set x [expr {[lindex $extent($net,$key) 0] + 0.2}]
    set y $track($net,$key)
    box [fmt $x]um [fmt [expr {$y - 0.1}]]um [fmt [expr {$x + 0.2}]]um [fmt [expr {$y + 0.1}]]um
    label $net c metal3
    port make $index
    incr index
}

# ===========================================================================
# Output
# ===========================================================================

select top cell
puts "ccii: [fmt $cellwidth] x [fmt $cellheight] um"
if {[info exists env(CCII_GDS)]} {set target $env(CCII_GDS)} else {set target ccii.gds}
gds write $target
quit -noprompt
