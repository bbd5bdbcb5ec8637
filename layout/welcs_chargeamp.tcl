# ------------------------------------------------------------------
# welcs_chargeamp.tcl   Charge amplifier core layout
# ------------------------------------------------------------------

set out $env(LAYOUT_OUT)
drc off
load welcs_chargeamp

# ------------------------------------------------------------------
# Drawing primitives (um, 5 nm grid)
# ------------------------------------------------------------------

proc u {v} { format %.3fum [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] \
               [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}

proc sq {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} { sq metal1 $x $y 0.38; sq metal2 $x $y 0.38; sq via1 $x $y 0.26 }
proc via2 {x y} { sq metal2 $x $y 0.40; sq metal3 $x $y 0.46; sq via2 $x $y 0.30 }
proc via3 {x y} { sq metal3 $x $y 0.46; sq metal4 $x $y 0.46; sq via3 $x $y 0.34 }
proc mcon {x y} { sq locali $x $y 0.33; sq metal1 $x $y 0.38; sq mcon $x $y 0.17 }

# ------------------------------------------------------------------
# Kit devices, one generated cell per size
# ------------------------------------------------------------------

array set devname {n nfet_01v8 nl nfet_01v8_lvt p pfet_01v8 pl pfet_01v8_lvt}
array set made {}

proc place {dev w l cx cy} {
    global made devname
    set key "$dev/$w/$l"
    if {![info exists made($key)]} {
        set before [cellname list children welcs_chargeamp]
        set proto proto[array size made]
        box values -2000um -2000um -2000um -2000um
        if {$dev eq "cap"} {
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $proto w $w l $l wmin 1.0 lmin 1.0
        } else {
            magic::gencell sky130::sky130_fd_pr__$devname($dev) $proto w $w l $l nf 1 m 1 guard 0
        }
        foreach c [cellname list children welcs_chargeamp] {
            if {[lsearch $before $c] < 0} { set name $c }
        }
        select cell $proto
        set b [box values]
        delete
        select clear
        set made($key) [list $name [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}] \
                                   [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]]
    }
    lassign $made($key) name bw bh
    set x0 [u [expr {$cx - $bw / 2.0}]]
    set y0 [u [expr {$cy - $bh / 2.0}]]
    box values $x0 $y0 $x0 $y0
    getcell $name
    select clear
}

# ------------------------------------------------------------------
# Circuit, as groups of units in rows
# ------------------------------------------------------------------
# A unit is {type w l drain gate source}, or {cap w top bottom}.
# A group is {well body units}: sub (NMOS on the substrate), dnw (NMOS in
# its own p-well over deep n-well), nw (PMOS in its own n-well) or cap.
# Each half row lists its groups and units from the axis outward.

proc rep {n unit} { set r {}; for {set k 0} {$k < $n} {incr k} { lappend r $unit }; return $r }

proc pattern {codes table} {
    set r {}
    foreach c $codes { lappend r [dict get $table $c] }
    return $r
}

# mirror and cascode rows, interdigitated, with dummies at both ends.  The
# dump legs stand at the outer end of the cascode row, beyond the last
# output drain, which keeps the output bus short.  The CMFB capacitors head
# the P mirror row, next to the output spines.
set mirror_codes  {X M M O O O I O O O I O O O I O O O I O O O I O O O I O O O I O O O M X}
set cascode_side  {C T2 C C C T1 C C C C T2 C C C C}
set cascode_codes [concat X [lreverse $cascode_side] T0 C $cascode_side D2 D1 D2 D0 D2 D1 D2 X]

proc conveyor_side {s o} {
    global mirror_codes cascode_codes
    set nmirror [pattern $mirror_codes [dict create \
        X {n 0.5 1 vss vss vss} M [list n 1 0.5 ano_$s ctln vss] \
        O [list n 0.5 1 ano_$s gnm_$s vss] I [list n 0.5 1 ani_$s gnm_$s vss]]]
    set pmirror [pattern $mirror_codes [dict create \
        X {pl 0.5 0.5 vdd vdd vdd} M [list pl 2 0.5 apo_$s ctlp vdd] \
        O [list pl 0.5 0.5 apo_$s gpm_$s vdd] I [list pl 0.5 0.5 api_$s gpm_$s vdd]]]
    set ncascode [pattern $cascode_codes [dict create \
        X {nl 0.5 0.5 vss vss vss} C [list nl 0.5 0.5 z_$o vcnm ano_$s] \
        T0 [list nl 0.5 0.5 z_$o tn0 ano_$s] T1 [list nl 0.5 0.5 z_$o tn1 ano_$s] \
        T2 [list nl 0.5 0.5 z_$o tn2 ano_$s] D0 [list nl 0.5 0.5 vcm tnd0 ano_$s] \
        D1 [list nl 0.5 0.5 vcm tnd1 ano_$s] D2 [list nl 0.5 0.5 vcm tnd2 ano_$s]]]
    set pcascode [pattern $cascode_codes [dict create \
        X {pl 0.5 0.5 vdd vdd vdd} C [list pl 1 0.5 z_$o vcpm apo_$s] \
        T0 [list pl 1 0.5 z_$o tp0 apo_$s] T1 [list pl 1 0.5 z_$o tp1 apo_$s] \
        T2 [list pl 1 0.5 z_$o tp2 apo_$s] D0 [list pl 1 0.5 vcm tpd0 apo_$s] \
        D1 [list pl 1 0.5 vcm tpd1 apo_$s] D2 [list pl 1 0.5 vcm tpd2 apo_$s]]]
    return [dict create \
        nmos_n    [list [list sub vss $nmirror] \
                        [list sub vss [rep 14 [list nl 0.5 0.5 gnm_$s vcnm ani_$s]]]] \
        nmos_p    [list [list sub vss [list [list nl 1 0.15 z_$o zrst_g vcm]] z_$o] \
                        [list sub vss $ncascode z_$o]] \
        pmos_n    [list [list nw vdd [list [list pl 2 0.35 z_$o zrst_gb vcm]] z_$o] \
                        [list nw vdd $pcascode z_$o]] \
        pmos_p    [list [list cap vss [list [list cap 1.4 z_$o ctln] [list cap 1.4 z_$o ctlp]] z_$o] \
                        [list nw vdd $pmirror] \
                        [list nw vdd [rep 14 [list pl 1 0.5 gpm_$s vcpm api_$s]]]] \
        input_n   [list [list dnw x_$s [concat [list [list nl 14 0.15 node_$s cin_g x_$s]] \
                                            [rep 10 [list nl 6 0.5 f1_$s gn x_$s]]]] \
                        [list sub vss [concat [rep 4 [list nl 2 0.25 gpm_$s vcnf f2_$s]] \
                                            [rep 12 [list n 0.84 2 f2_$s vbn vss]]]]] \
        input_p   [list [list nw vdd [concat [list [list pl 16 0.35 node_$s cin_gb x_$s]] \
                                           [rep 12 [list p 2.3 2 f1_$s vbp vdd]]]] \
                        [list nw x_$s [rep 10 [list pl 16 0.5 f2_$s gp x_$s]]] \
                        [list nw f1_$s [rep 4 [list pl 6 0.35 gnm_$s vcpf f1_$s]]]]]
}

# NOR2 with a second input, then inverters
proc nor2 {out a b mid wn wp} {
    list [list [list n $wn 0.15 $out $a vss] [list n $wn 0.15 $out $b vss]] \
         [list [list p $wp 0.15 $mid $a vdd] [list p $wp 0.15 $out $b $mid]]
}
proc inv {out in wn wp} {
    list [list [list n $wn 0.15 $out $in vss]] [list [list p $wp 0.15 $out $in vdd]]
}

# trim bit k: buffers and the two gate selectors of each leg pair
proc trim_bit {k} {
    set g trim${k}_g; set b trim${k}_b
    set n [list [list n 0.42 0.15 $b trim$k vss] [list n 0.42 0.15 $g $b vss] \
        [list n 0.42 0.15 vcnm $g tn$k] [list n 0.42 0.15 tn$k $b vss] \
        [list n 0.42 0.15 vcnm $b tnd$k] [list n 0.42 0.15 tnd$k $g vss] \
        [list n 0.42 0.15 vcpm $g tp$k] [list n 0.42 0.15 vcpm $b tpd$k]]
    set p [list [list p 0.84 0.15 $b trim$k vdd] [list p 0.84 0.15 $g $b vdd] \
        [list p 0.42 0.35 vcnm $b tn$k] [list p 0.42 0.35 vcnm $g tnd$k] \
        [list p 0.42 0.35 vcpm $b tp$k] [list p 0.42 0.15 tp$k $g vdd] \
        [list p 0.42 0.35 vcpm $g tpd$k] [list p 0.42 0.15 tpd$k $b vdd]]
    list $n $p
}

# residue pair driver: one break-before-make chain per switch
proc pair_chain {q sig in others} {
    lassign $others y z
    set b ${q}_${sig}b; set nn ${q}_${sig}n; set gb ${q}_${sig}gb; set g ${q}_${sig}g
    set n [list [list n 0.42 0.15 $b $in vss] [list n 0.42 0.15 $nn $b vss] \
        [list n 0.42 0.15 $nn ${q}_${y}g vss] [list n 0.42 0.15 $nn ${q}_${z}g vss] \
        [list n 0.42 0.15 $gb $nn vss] [list n 0.42 0.15 $g $gb vss]]
    set p [list [list p 0.84 0.15 $b $in vdd] [list p 1.68 0.15 ${q}_${sig}m1 $b vdd] \
        [list p 1.68 0.15 ${q}_${sig}m2 ${q}_${y}g ${q}_${sig}m1] \
        [list p 1.68 0.15 $nn ${q}_${z}g ${q}_${sig}m2] \
        [list p 0.84 0.15 $gb $nn vdd] [list p 0.84 0.15 $g $gb vdd]]
    list $n $p
}

proc pair_switches {q s read} {
    list [list [list nl 1 0.15 z_$s ${q}_wrg ${q}_$s] [list nl 1 0.15 $read ${q}_rdg ${q}_$s] \
               [list nl 0.42 0.15 ${q}_$s ${q}_rsg vcm]] \
         [list [list pl 2 0.35 z_$s ${q}_wrgb ${q}_$s] [list pl 2 0.35 $read ${q}_rdgb ${q}_$s] \
               [list pl 0.84 0.35 ${q}_$s ${q}_rsgb vcm]]
}

# Both write switches of a pair stand next to each other in the N row,
# nearest the output spine, with the read and reset switches beyond.
proc switch_groups {sw out} {
    lassign $sw n p
    list [list sub vss [lrange $n 0 0] $out] [list nw vdd [lrange $p 0 0] $out] \
         [list sub vss [lrange $n 1 end]] [list nw vdd [lrange $p 1 end]]
}

# ------------------------------------------------------------------
# Banks, bottom to top: {name left_n right_n left_p right_p}
# ------------------------------------------------------------------

set P [conveyor_side p n]
set N [conveyor_side n p]
set banks {}

# conveyor switch drivers, trim selectors and CMFB
# every device on the path that closes the input switches is doubled
set cin  [list [list [list n 0.42 0.15 cinb cin vss] [list n 0.42 0.15 cinb cin vss]] \
               [list [list p 0.84 0.15 cinb cin vdd]]]
set cinn [list [list [list n 0.42 0.15 cin_n cinb vss] [list n 0.42 0.15 cin_n park vss]] \
               [list [list p 1.26 0.15 cin_m cinb vdd] [list p 1.26 0.15 cin_m cinb vdd] \
                     [list p 1.26 0.15 cin_n park cin_m] [list p 1.26 0.15 cin_n park cin_m]]]
set cinb [list [list [list n 0.84 0.15 cin_gb cin_n vss] [list n 0.84 0.15 cin_gb cin_n vss]] \
               [list [list p 1.68 0.15 cin_gb cin_n vdd]]]
set cing [list [list [list n 0.84 0.15 cin_g cin_gb vss]] \
               [list [list p 1.68 0.15 cin_g cin_gb vdd] [list p 1.68 0.15 cin_g cin_gb vdd]]]
set zn   [nor2 zrst_n zrst park zrst_m 0.42 1.26]
set zg   [inv zrst_g zrst_n 0.42 0.84]
set zb   [inv zrst_gb zrst_g 0.42 0.84]
set cn   [nor2 set_b cmfb park set_m 0.42 1.26]
set cg   [inv set_g set_b 0.42 0.84]
set cb   [inv set_gb set_g 0.42 0.84]
set t0 [trim_bit 0]; set t1 [trim_bit 1]; set t2 [trim_bit 2]
set cmfb_sw [list [list [list nl 0.42 0.15 ctln set_g vcmn] [list nl 0.42 0.15 ctlp set_g vcmp]] \
                  [list [list pl 0.84 0.35 ctln set_gb vcmn] [list pl 0.84 0.35 ctlp set_gb vcmp]]]
proc half {side parts} {
    set r {}
    foreach part $parts { set r [concat $r [lindex $part $side]] }
    return $r
}
lappend banks [list logic \
    [list [list sub vss [half 0 [list $cmfb_sw $cn $cg $cb $cin $cinn $cinb $cing]]] \
          [list sub vss [half 0 [list $t0]]]] \
    [list [list sub vss [half 0 [list $zn $zg $zb $t1]]] \
          [list sub vss [half 0 [list $t2]]]] \
    [list [list nw vdd [half 1 [list $cmfb_sw $cn $cg $cb $cin $cinn $cinb $cing]]] \
          [list nw vdd [half 1 [list $t0]]]] \
    [list [list nw vdd [half 1 [list $zn $zg $zb $t1]]] \
          [list nw vdd [half 1 [list $t2]]]]]

# replica bias of the fold and the output resets
lappend banks [list replica \
    [list [list sub vss {{n 0.84 2 s_re vbn vss} {nl 2 0.25 vrt vcnf s_re} {nl 2 0.25 vrt vcnf s_re}}] \
          [list dnw vcm {{nl 6 0.5 gn gn vcm}}]] \
    [list [list sub vss {{nl 2 1 gp vrb vss} {nl 2 1 vrb vrb vss}}]] \
    [list [list nw vdd {{pl 4 1 vrt vrt vdd} {pl 4 1 gn vrt vdd}}] \
          [list nw vcm {{pl 16 0.5 gp gp vcm}}]] \
    [list [list nw vdd {{p 2.3 2 s_rg vbp vdd}}] \
          [list nw s_rg {{pl 6 0.35 vrb vcpf s_rg} {pl 6 0.35 vrb vcpf s_rg}}]]]

foreach b {input nmos pmos} {
    lappend banks [list $b [dict get $P ${b}_n] [dict get $N ${b}_n] \
                           [dict get $P ${b}_p] [dict get $N ${b}_p]]
}

# residue memory pairs, N sides on the left beside z_n; a2 reads back crossed.
# Each pair is drawn as one row under one channel, which keeps the output
# spines short.
foreach {q port read_p read_n} {a1_0 1_0 node_p node_n  a1_1 1_1 node_p node_n
                                a2_0 2_0 node_n node_p  a2_1 2_1 node_n node_p
                                a2_2 2_2 node_n node_p} {
    set sp [pair_switches $q p $read_p]
    set sn [pair_switches $q n $read_n]
    set wr [pair_chain $q wr wr$port {rd rs}]
    set rd [pair_chain $q rd rd$port {wr rs}]
    set rs [pair_chain $q rs rs$port {wr rd}]
    set cn [list [list cap 8.0 ${q}_n vss]]
    set cp [list [list cap 8.0 ${q}_p vss]]
    lappend banks [list $q \
        [concat [switch_groups $sn z_n] [list [list cap vss $cn] [list sub vss [half 0 [list $wr $rs]]] \
                                             [list nw vdd [half 1 [list $wr $rs]]]]] \
        [concat [switch_groups $sp z_p] [list [list cap vss $cp] [list sub vss [half 0 [list $rd]]] \
                                             [list nw vdd [half 1 [list $rd]]]]] {} {}]
}

# ------------------------------------------------------------------
# Spines on metal4, symmetric about the axis
# ------------------------------------------------------------------

# The supplies close the centre columns at both ends, so that no driver
# spine stands beside a mirror gate's spine on one half only.  The CMFB's
# stored control lines sit among empty columns, away from the switch
# drivers, whose edges would otherwise move the outputs' common mode.
# Each node has a spine on both halves, and vcm's pair screens them from
# the outputs, whose residue would otherwise reach the next read.
set spine_center {vss {} zrst_g zrst_gb cin_g cin_gb {} tn0 tn1 tn2 tnd0 tnd1 tnd2
                  tp0 tp1 tp2 tpd0 tpd1 tpd2 vbn vbp vcnf vcpf gn gp vcnm vcpm
                  {} ctln {} {} {} ctlp {} vdd}
set spine_pairs {{gnm_p gnm_n} {gpm_p gpm_n} {} {} {node_p node_n} {node_n node_p} {vcm vcm}
                 {} {} {} {} {z_n z_p}}
set pitch_spine 0.9
set ncols [expr {[llength $spine_center] + 2 * [llength $spine_pairs]}]
set field [expr {$ncols * $pitch_spine + 2.0}]
set axis 0.0
array set spine_x {}
set k 0
set c0 [expr {$axis - ([llength $spine_center] - 1) * $pitch_spine / 2.0}]
foreach net $spine_center {
    if {$net ne ""} { lappend spine_x($net) [expr {$c0 + $k * $pitch_spine}] }
    incr k
}
set k 0
set e0 [expr {([llength $spine_center] + 1) * $pitch_spine / 2.0}]
foreach pair $spine_pairs {
    if {[llength $pair]} {
        lappend spine_x([lindex $pair 0]) [expr {$axis - $e0 - $k * $pitch_spine}]
        lappend spine_x([lindex $pair 1]) [expr {$axis + $e0 + $k * $pitch_spine}]
    }
    incr k
}

# ------------------------------------------------------------------
# Placement of one half row
# ------------------------------------------------------------------
# Returns {items straps extent}: items to draw relative to the row centre
# line, straps as {net x dy kind ax ay}, extent the largest half height.

set group_gap 2.0
set ring 0.5

proc unit_half {u} {
    if {[lindex $u 0] eq "cap"} { return [expr {[lindex $u 1] / 2.0 + 1.63}] }
    return [expr {[lindex $u 2] / 2.0 + 0.8}]
}

proc plan_half {groups sign dir} {
    global field group_gap ring axis
    set items {}; set straps {}; set ext 0.0
    set cursor [expr {$field / 2.0 + 1.0}]
    foreach g $groups {
        lassign $g well body units bus
        set wmax 0.0
        foreach u $units {
            set wu [lindex $u 1]
            if {[lindex $u 0] eq "cap"} { set wu [expr {$wu + 0.4}] }
            set wmax [expr {max($wmax, $wu)}]
        }
        switch $well {
            sub { set pad 0.0 }
            nw  { set pad 0.25 }
            dnw { set pad 2.4 }
            cap { set pad 0.0 }
        }
        if {$well eq "cap"} {
            set hin [expr {$wmax / 2.0}]
            set x1 $cursor
            set x $x1
        } else {
            set hin [expr {$wmax / 2.0 + 0.8}]
            set x1 [expr {$cursor + $pad + $ring}]
            set x [expr {$x1 + 0.3}]
        }

        # units outward from the axis; every other unit is turned round, so
        # that neighbours face each other drain to drain and source to source
        set turn 1
        foreach u $units {
            set turn [expr {-$turn}]
            set hw [unit_half $u]
            set x [expr {$x + $hw}]
            set cx [expr {$axis + $sign * $x}]
            lappend items [list unit $u $cx]
            if {[lindex $u 0] eq "cap"} {
                lassign $u t w top bottom
                set h [expr {$w / 2.0}]
                if {$top eq $bus} {
                    # the bus passes under the row, clear of the bottom plate's strip
                    lappend straps [list $top [expr {$cx - 0.73}] [expr {-$dir * ($h + 0.75)}] capbus 0 0]
                } else {
                    lappend straps [list $top [expr {$cx - 0.73}] [expr {$dir * ($h - 0.4)}] cap 0 0]
                }
                lappend straps [list $bottom [expr {$cx + $h + 0.67}] [expr {$dir * $h}] cap 0 0]
            } else {
                lassign $u t w l d gate s
                set strip [expr {$l / 2.0 + 0.145}]
                set so [expr {$l / 2.0 + 0.495}]
                set goff [expr {[string index $t 0] eq "n" ? 0.275 : 0.32}]
                set sy [expr {$dir * ($w / 2.0 - 0.19)}]
                set py [expr {$dir * ($w / 2.0 + $goff)}]
                set gy [expr {$dir * ($w / 2.0 + $goff + 0.45)}]
                # drain straps, or up to the group's metal4 bus, which lies at
                # one height inside the narrowest (0.5 um) drain it serves
                set side [expr {$sign * $turn}]
                if {$d eq $bus} {
                    set yb [expr {$dir * 0.06}]
                    lappend straps [list $d [expr {$cx + $side * $so}] $yb bus [expr {$cx + $side * $strip}] $yb]
                } else {
                    lappend straps [list $d [expr {$cx + $side * $so}] $sy sd [expr {$cx + $side * $strip}] $sy]
                }
                lappend straps [list $s [expr {$cx - $side * $so}] $sy sd [expr {$cx - $side * $strip}] $sy]
                lappend straps [list $gate $cx $gy gate $cx $py]
                # the unused gate contact on the far side, widened to the least metal1 area
                lappend items [list fill $cx [expr {-$py}] [expr {-$dir * ($w / 2.0 + $goff + 0.29)}]]
            }
            set x [expr {$x + $hw}]
        }
        set x2 [expr {$well eq "cap" ? $x : $x + 0.3}]
        set xa [expr {$axis + $sign * $x1}]
        set xb [expr {$axis + $sign * $x2}]
        set lo [expr {min($xa,$xb)}]; set hi [expr {max($xa,$xb)}]
        lappend items [list group $well $body $lo $hi $hin]

        # ring terminals at both ends of the channel side
        if {$well ne "cap"} {
            set yt [expr {$dir * ($hin + $ring / 2.0)}]
            foreach xr [list [expr {$lo - $ring / 2.0}] [expr {$hi + $ring / 2.0}]] {
                lappend straps [list $body $xr $yt ring 0 0]
            }
            if {$well eq "dnw"} {
                set yw [expr {$dir * ($hin + $ring + 1.25)}]
                foreach xr [list [expr {$lo - $ring - 1.25}] [expr {$hi + $ring + 1.25}]] {
                    lappend straps [list vdd $xr $yw ring 0 0]
                }
            }
            set x2 [expr {$x2 + $ring + $pad}]
        }
        set ext [expr {max($ext, $hin + ($well eq "cap" ? 0.0 : $ring) + $pad)}]
        set cursor [expr {$x2 + $group_gap}]
    }
    list $items $straps $ext
}

# ------------------------------------------------------------------
# Drawing of a planned row at its centre line
# ------------------------------------------------------------------

proc ring_band {diff cont x1 y1 x2 y2} {
    global ring
    set sides [list $x1 $y1 $x2 [expr {$y1 + $ring}]  $x1 [expr {$y2 - $ring}] $x2 $y2 \
                    $x1 $y1 [expr {$x1 + $ring}] $y2  [expr {$x2 - $ring}] $y1 $x2 $y2]
    foreach {a b c d} $sides {
        rect $diff $a $b $c $d
        rect locali [expr {$a + 0.085}] [expr {$b + 0.085}] [expr {$c - 0.085}] [expr {$d - 0.085}]
        rect $cont [expr {$a + 0.165}] [expr {$b + 0.165}] [expr {$c - 0.165}] [expr {$d - 0.165}]
    }
}

proc draw_row {items yc} {
    global ring
    foreach it $items {
        if {[lindex $it 0] eq "fill"} {
            lassign $it tag cx ya yb
            rect metal1 [expr {$cx - 0.145}] [expr {$yc + $ya}] [expr {$cx + 0.145}] [expr {$yc + $yb}]
            continue
        }
        if {[lindex $it 0] eq "unit"} {
            lassign $it tag u cx
            if {[lindex $u 0] eq "cap"} {
                place cap [lindex $u 1] [lindex $u 1] $cx $yc
            } else {
                lassign $u t w l
                place $t $w $l $cx $yc
            }
            continue
        }
        lassign $it tag well body x1 x2 hin
        if {$well eq "cap"} continue
        set r1 [expr {$x1 - $ring}]; set r2 [expr {$x2 + $ring}]
        set y1 [expr {$yc - $hin - $ring}]; set y2 [expr {$yc + $hin + $ring}]
        if {$well eq "nw"} {
            rect nwell [expr {$r1 - 0.25}] [expr {$y1 - 0.25}] [expr {$r2 + 0.25}] [expr {$y2 + 0.25}]
            ring_band nsd nsc $r1 $y1 $r2 $y2
        } else {
            ring_band psd psc $r1 $y1 $r2 $y2
        }
        if {$well eq "dnw"} {
            set o1 [expr {$r1 - 2.4}]; set o2 [expr {$r2 + 2.4}]
            set p1 [expr {$y1 - 2.4}]; set p2 [expr {$y2 + 2.4}]
            rect dnwell [expr {$o1 + 0.5}] [expr {$p1 + 0.5}] [expr {$o2 - 0.5}] [expr {$p2 - 0.5}]
            foreach {a b c d} [list $o1 $p1 $o2 [expr {$p1 + 1.8}] $o1 [expr {$p2 - 1.8}] $o2 $p2 \
                                    $o1 $p1 [expr {$o1 + 1.8}] $p2 [expr {$o2 - 1.8}] $p1 $o2 $p2] {
                rect nwell $a $b $c $d
            }
            ring_band nsd nsc [expr {$r1 - 1.5}] [expr {$y1 - 1.5}] [expr {$r2 + 1.5}] [expr {$y2 + 1.5}]
        }
    }
}

# strap from a terminal to its track on metal2, or metal4 from a capacitor
proc draw_strap {x y0 yt kind ax ay} {
    switch $kind {
        sd {
            rect metal1 $ax [expr {$ay - 0.19}] $x [expr {$ay + 0.19}]
        }
        gate {
            rect metal1 [expr {$x - 0.13}] $ay [expr {$x + 0.13}] $y0
        }
        ring {
            mcon $x $y0
        }
        cap {
            rect metal4 [expr {$x - 0.22}] $y0 [expr {$x + 0.22}] $yt
            via3 $x $yt
            return
        }
        capbus {
            rect metal4 [expr {$x - 0.22}] $y0 [expr {$x + 0.22}] $ay
            return
        }
        bus {
            rect metal1 $ax [expr {$ay - 0.19}] $x [expr {$ay + 0.19}]
            via1 $x $y0
            via2 $x $y0
            via3 $x $y0
            rect metal3 [expr {$x - 0.23}] [expr {$y0 - 0.3}] [expr {$x + 0.23}] [expr {$y0 + 0.3}]
            return
        }
    }
    via1 $x $y0
    rect metal2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $yt
    via2 $x $yt
}

# ------------------------------------------------------------------
# Plan every bank, then find the nets that need a spine
# ------------------------------------------------------------------

set plans {}
array set channels_of {}
foreach bank $banks {
    lassign $bank name ln rn lp rp
    set pn [list [plan_half $ln -1 1] [plan_half $rn 1 1]]
    set pp [list [plan_half $lp -1 -1] [plan_half $rp 1 -1]]
    lappend plans [list $name $pn $pp]
    foreach h [concat $pn $pp] {
        foreach s [lindex $h 1] { set channels_of([lindex $s 0],$name) 1 }
    }
}
array set count {}
foreach key [array names channels_of] {
    set net [lindex [split $key ,] 0]
    incr count($net)
}
set ports {node_p node_n vcm trim0 trim1 trim2 cin zrst cmfb park
           wr1_0 wr1_1 rd1_0 rd1_1 rs1_0 rs1_1 wr2_0 wr2_1 wr2_2 rd2_0 rd2_1 rd2_2
           rs2_0 rs2_1 rs2_2 vbn vbp vcnf vcpf vcnm vcpm vcmn vcmp vdd vss}
foreach net [array names count] {
    if {$count($net) > 1 && ![info exists spine_x($net)]} {
        puts stderr "no spine column for $net"; exit 1
    }
}

# ------------------------------------------------------------------
# Draw banks: N row, channel of metal3 tracks, P row
# ------------------------------------------------------------------

set pitch_track 0.8
set bank_gap 1.0
set y 0.0
array set spine_y {}
set problems 0

# Tracks packed into levels by span, in order of their left end.  A net and
# its mirror image on the other half share a level, to keep the halves
# wired alike.
proc mirror {net} {
    if {[string match *_p $net]} { return [string range $net 0 end-1]n }
    if {[string match *_n $net]} { return [string range $net 0 end-1]p }
    return ""
}

proc pack_plain {spans} {
    set items {}; set done {}
    foreach net [lsort [dict keys $spans]] {
        if {[lsearch $done $net] >= 0} continue
        lassign [dict get $spans $net] a b
        set twin [mirror $net]
        if {$twin ne "" && [dict exists $spans $twin] && [lsearch $done $twin] < 0} {
            lassign [dict get $spans $twin] c d
            if {$b + 1.0 < $c || $d + 1.0 < $a} {
                lappend items [list [list $net $twin] [expr {min($a,$c)}] [expr {max($b,$d)}]]
                lappend done $net $twin
                continue
            }
        }
        lappend items [list [list $net] $a $b]
        lappend done $net
    }
    set ends {}; set lv [dict create]
    foreach item [lsort -real -index 1 $items] {
        lassign $item nets a b
        set placed -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + 1.0 < $a} { set placed $k; break }
        }
        if {$placed < 0} {
            lappend ends $b
            set placed [expr {[llength $ends] - 1}]
        } else {
            lset ends $placed $b
        }
        foreach net $nets { dict set lv $net $placed }
    }
    list $lv [llength $ends]
}

# The residue nets get levels apart from the rest, one level apart, next
# to their row, which keeps their straps short.
proc pack {spans row} {
    global sensitive
    set plain [dict create]; set own {}
    dict for {net span} $spans {
        if {[lsearch $sensitive $net] >= 0 || [string match {a[12]_[012]_[pn]} $net]} {
            lappend own $net
        } else {
            dict set plain $net $span
        }
    }
    lassign [pack_plain $plain] lv m
    set spans_own [dict create]
    foreach net $own { dict set spans_own $net [dict get $spans $net] }
    lassign [pack_plain $spans_own] lo k
    if {$row eq "n"} {
        dict for {net level} $lv { dict set lv $net [expr {$level + 2 * $k}] }
        dict for {net level} $lo { dict set lv $net [expr {2 * $level}] }
    } else {
        dict for {net level} $lo { dict set lv $net [expr {$m + 2 * $k - 1 - 2 * $level}] }
    }
    list $lv [expr {$m + 2 * $k}]
}
set sensitive {z_p z_n node_p node_n ctln ctlp}

proc spans_of {straps extra} {
    set spans [dict create]
    foreach s [concat $straps $extra] {
        lassign $s net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    return $spans
}

# A net that crosses the axis and has no mirror image gets a track reaching
# equally far on both halves, so that the two halves of every differential
# net lie beside the same length of it.
proc balance {spans} {
    global axis
    dict for {net span} $spans {
        set twin [mirror $net]
        if {$twin ne "" && [dict exists $spans $twin]} continue
        lassign $span a b
        if {$a < $axis && $b > $axis} {
            set r [expr {max($axis - $a, $b - $axis)}]
            dict set spans $net [list [expr {$axis - $r}] [expr {$axis + $r}]]
        }
    }
    return $spans
}

# the spines of a net on the halves where its straps in a bank lie; a net
# with a spine on each side at equal distance from the axis takes both
proc nearest_spine {net xs} {
    global spine_x axis
    set lo [tcl::mathfunc::min {*}$xs]; set hi [tcl::mathfunc::max {*}$xs]
    set sx $spine_x($net)
    set mirrored [expr {[llength $sx] == 2 && abs([lindex $sx 0] + [lindex $sx 1] - 2 * $axis) < 0.01}]
    if {$mirrored || ($lo < $axis && $hi > $axis)} {
        set all {}
        for {set k 0} {$k < [llength $sx]} {incr k} { lappend all $k }
        return $all
    }
    set mid [expr {($lo + $hi) / 2.0}]
    set best 0
    for {set k 1} {$k < [llength $sx]} {incr k} {
        if {abs([lindex $sx $k] - $mid) < abs([lindex $sx $best] - $mid)} { set best $k }
    }
    return $best
}

# Jumper place clear of every strap, nearest the middle of the N row's
# span.  Where that span lies on one half the search runs outward only, so
# that neither track is drawn in over the residue nets next to the axis.
proc free_x {span taken} {
    global axis
    lassign $span a b
    set mid [expr {($a + $b) / 2.0}]
    set dirs {1 -1}
    if {$a > $axis} { set dirs 1 } elseif {$b < $axis} { set dirs -1 }
    for {set k 0} {$k < 2000} {incr k} {
        foreach d $dirs {
            set x [expr {$mid + $d * $k * 0.05}]
            set clear 1
            foreach t $taken {
                if {abs($t - $x) < 0.8} { set clear 0; break }
            }
            if {$clear} { return $x }
        }
    }
    error "no room for a jumper near $mid"
}

# Each bank has a channel for its N row below one for its P row, so the
# straps of the two rows never meet.  A net in both rows joins its two
# tracks at its spine, or else by a metal2 jumper in the spine field.
foreach plan $plans {
    lassign $plan name pn pp
    set en [expr {max([lindex $pn 0 2], [lindex $pn 1 2])}]
    set ep [expr {max([lindex $pp 0 2], [lindex $pp 1 2])}]
    set sn {}; set sp {}; set buses {}
    foreach {row s} [list n [concat [lindex $pn 0 1] [lindex $pn 1 1]] p [concat [lindex $pp 0 1] [lindex $pp 1 1]]] {
        foreach st $s {
            if {[lindex $st 3] in {bus capbus}} { lappend buses [list $row {*}$st] } else { lappend s$row $st }
        }
    }
    set nets_n [lsort -unique [lmap s $sn {lindex $s 0}]]
    set nets_p [lsort -unique [lmap s $sp {lindex $s 0}]]
    set extra {}; set jumpers {}
    foreach net [concat $nets_n $nets_p] {
        if {$count($net) > 1} {
            set xs {}
            foreach s [concat $sn $sp] {
                if {[lindex $s 0] eq $net} { lappend xs [lindex $s 1] }
            }
            set pick($net) [nearest_spine $net $xs]
            foreach k $pick($net) { lappend extra [list $net [lindex $spine_x($net) $k]] }
            if {[llength $pick($net)] > 1} { set joined($net) 1 }
        }
    }
    set taken [lsort -real [lmap s [concat $sn $sp] {lindex $s 1}]]
    set own_n [spans_of $sn {}]
    foreach net $nets_n {
        if {$count($net) == 1 && [lsearch $nets_p $net] >= 0} {
            set x [free_x [dict get $own_n $net] $taken]
            lappend extra [list $net $x]
            lappend jumpers [list $net $x]
            lappend taken $x
        }
    }
    set spans_n [spans_of $sn [lmap e $extra {expr {[lsearch $nets_n [lindex $e 0]] >= 0 ? $e : [list {} 0]}}]]
    set spans_p [spans_of $sp [lmap e $extra {expr {[lsearch $nets_p [lindex $e 0]] >= 0 ? $e : [list {} 0]}}]]
    dict unset spans_n {}; dict unset spans_p {}
    set spans_n [balance $spans_n]
    set spans_p [balance $spans_p]
    lassign [pack $spans_n n] lv_n nlev_n
    lassign [pack $spans_p p] lv_p nlev_p

    set yn [expr {$y + $en}]
    set yc0 [expr {$yn + $en + 1.0}]
    set yc1 [expr {$yc0 + $nlev_n * $pitch_track}]
    # a bank without a P row ends at its channel
    set yp [expr {$yc1 + $nlev_p * $pitch_track + ($ep > 0 ? 1.0 : 0.0) + $ep}]
    draw_row [concat [lindex $pn 0 0] [lindex $pn 1 0]] $yn
    draw_row [concat [lindex $pp 0 0] [lindex $pp 1 0]] $yp

    # tracks
    foreach {spans lv base} [list $spans_n $lv_n $yc0 $spans_p $lv_p $yc1] {
        dict for {net span} $spans {
            set yt [expr {$base + 0.4 + [dict get $lv $net] * $pitch_track}]
            lassign $span a b
            rect metal3 [expr {$a - 0.23}] [expr {$yt - 0.23}] [expr {$b + 0.23}] [expr {$yt + 0.23}]
            if {$count($net) > 1} {
                foreach k $pick($net) { lappend spine_y($net,$k) $yt }
            }
            set track($net) [list [expr {($a + $b) / 2.0}] $yt]
            set ty($base,$net) $yt
        }
    }

    # straps and jumpers
    foreach s $sn {
        lassign $s net x dy kind ax ay
        draw_strap $x [expr {$yn + $dy}] $ty($yc0,$net) $kind $ax [expr {$yn + $ay}]
    }
    foreach s $sp {
        lassign $s net x dy kind ax ay
        draw_strap $x [expr {$yp + $dy}] $ty($yc1,$net) $kind $ax [expr {$yp + $ay}]
    }
    # metal4 buses over their rows, joined to their spines
    set ends [dict create]
    foreach b $buses {
        lassign $b row net x dy kind ax ay
        set yr [expr {$row eq "n" ? $yn : $yp}]
        draw_strap $x [expr {$yr + $dy}] 0 $kind $ax [expr {$yr + $ay}]
        set key [list $net [expr {$yr + $dy}]]
        if {[dict exists $ends $key]} {
            lassign [dict get $ends $key] a c
            dict set ends $key [list [expr {min($a,$x)}] [expr {max($c,$x)}]]
        } else {
            set xs [lindex $spine_x($net) 0]
            dict set ends $key [list [expr {min($x,$xs)}] [expr {max($x,$xs)}]]
        }
    }
    dict for {key span} $ends {
        lassign $key net yb
        lassign $span a c
        rect metal4 [expr {$a - 0.23}] [expr {$yb - 0.23}] [expr {$c + 0.23}] [expr {$yb + 0.23}]
        lappend spine_y($net,0) $yb
        set on_metal4($net,$yb) 1
    }

    # drains that face each other share one metal3 pad
    set xs {}
    foreach b $buses {
        if {[lindex $b 4] ne "bus"} continue
        lappend xs [list [lindex $b 2] [expr {([lindex $b 0] eq "n" ? $yn : $yp) + [lindex $b 3]}]]
    }
    set xs [lsort -real -index 0 $xs]
    for {set k 1} {$k < [llength $xs]} {incr k} {
        lassign [lindex $xs [expr {$k - 1}]] x0 y0
        lassign [lindex $xs $k] x1 y1
        if {abs($y1 - $y0) < 0.01 && $x1 - $x0 < 1.0} {
            rect metal3 $x0 [expr {$y0 - 0.3}] $x1 [expr {$y0 + 0.3}]
        }
    }

    foreach j $jumpers {
        lassign $j net x
        via2 $x $ty($yc0,$net)
        via2 $x $ty($yc1,$net)
        rect metal2 [expr {$x - 0.13}] $ty($yc0,$net) [expr {$x + 0.13}] $ty($yc1,$net)
    }
    # banks with a deep n-well keep 4.5 um from the wells below them
    set y [expr {$yp + $ep + $bank_gap}]
    if {[lsearch {replica input} [lindex $plans [expr {[lsearch $plans $plan] + 1}] 0]] >= 0} {
        set y [expr {$y + 4.5 - $bank_gap}]
    }
}

# The conversion nodes have a spine on each half, so that every residue
# pair reads on its own half.  The two spines of a node are tied above
# the last bank, where the ties of node_p and node_n cross.
set level 0
foreach net [lsort [array names spine_x]] {
    if {[llength $spine_x($net)] < 2 || [info exists joined($net)]} continue
    set yt [expr {$y + 2.0 + $level * 2 * $pitch_track}]
    lassign [lsort -real $spine_x($net)] a b
    rect metal3 [expr {$a - 0.23}] [expr {$yt - 0.23}] [expr {$b + 0.23}] [expr {$yt + 0.23}]
    for {set k 0} {$k < 2} {incr k} { lappend spine_y($net,$k) $yt }
    incr level
}

# ------------------------------------------------------------------
# Spines and port labels
# ------------------------------------------------------------------

foreach key [array names spine_y] {
    lassign [split $key ,] net k
    set ys [lsort -real $spine_y($key)]
    set x [lindex $spine_x($net) $k]
    # output spines at the least metal4 width
    set hw [expr {[string match z_? $net] ? 0.15 : 0.23}]
    rect metal4 [expr {$x - $hw}] [expr {[lindex $ys 0] - 0.23}] \
                [expr {$x + $hw}] [expr {[lindex $ys end] + 0.23}]
    foreach yt $ys {
        if {![info exists on_metal4($net,$yt)]} { via3 $x $yt }
    }
}
set k 0
foreach net $ports {
    if {[info exists spine_y($net,0)]} {
        set x [lindex $spine_x($net) 0]; set yl [lindex [lsort -real $spine_y($net,0)] end]; set layer metal4
    } elseif {[info exists track($net)]} {
        lassign $track($net) x yl; set layer metal3
    } else {
        puts stderr "port $net is not drawn"; incr problems; continue
    }
    box values [u [expr {$x - 0.1}]] [u [expr {$yl - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$yl + 0.1}]]
    label $net c $layer
    port make [incr k]
}

if {$problems} { puts stderr "$problems layout problems"; exit 1 }

select top cell
gds write $out/welcs_chargeamp.gds
quit -noprompt
