# =====================================================================================================
# ilfd_core.tcl: injection-locked divider core, drawn in Magic
# =====================================================================================================
# Run by `make layout`: magic -dnull -noconsole -rcfile <kit magicrc> layout/ilfd_core.tcl, with
# LAYOUT_OUT naming the GDS to write. Units are um; the tank axis is x = 0 (op left, on right).

set out $env(LAYOUT_OUT)
set cf  12.15 ;# fixed tank capacitor, um a side (as CFP/CFN in the schematic)

proc r {l x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $l
}
proc pad {l x y h} { r $l [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
# via between metal n and n+1 (n = 5 is TopVia1 to TopMetal1); h: half-size of the metal pads
proc v {n x y {h 0.2}} {
    if {$n == 5} {
        pad metal5 $x $y 0.41 ; pad metal6 $x $y 0.75 ; pad via5 $x $y 0.31
        return
    }
    pad metal$n $x $y [expr {$n == 1 ? 0.15 : $h}]
    pad metal[expr {$n+1}] $x $y $h
    pad via$n $x $y 0.1
}
# Via1 cuts in a strip of a device: M1 over the strip, the M2 bar is drawn apart
proc vs {x y1 y2} {
    r metal1 [expr {$x-0.15}] [expr {$y1-0.15}] [expr {$x+0.15}] [expr {$y2+0.15}]
    pad via1 $x $y1 0.1 ; pad via1 $x $y2 0.1
}
# substrate and n-well ties: diffusion with its contacts inset
proc tap {kind x1 y1 x2 y2} {
    r ${kind} $x1 $y1 $x2 $y2
    r ${kind}c [expr {$x1+0.09}] [expr {$y1+0.09}] [expr {$x2-0.09}] [expr {$y2-0.09}]
    r metal1 $x1 $y1 $x2 $y2
}
proc stack {n1 n2 x y} { for {set n $n1} {$n < $n2} {incr n} { v $n $x $y } }
proc place {name gen x y args} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::$gen $name {*}$args
}
proc lab {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}
set fet {l 0.13 guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 botc 1 topc 0 doports 0}
# strip k of a fet placed at x (pmos: its nwell adds 0.31 on the left)
proc sx {x k {ox 0}} { expr {$x + $ox + 0.15 + 0.51*$k} }
proc aw {nf} { expr {0.3 + 0.51*$nf} }

load ilfd_core
snap internal

# ---- cross-coupled pair: cross-quad of four halves, nf 16 x 2 um each (M1 = A, M2 = B)
# A1 top left, B1 top right, B2 bottom left, A2 bottom right; common centroid on the axis.
set W16 [aw 16]
set XL [expr {-0.5 - $W16}]
set XR 0.5
set YB 0.0
set YT 3.6
# M2 bars over each half, 0.72 wide: source y+0.45..1.17, drain y+1.43..2.15. Bars wider than 0.39 um
# side by side over more than 1 um need 0.24 um (rule M2.e): 0.26 apart; each Via1 row keeps 0.03 um
# of M2 on the facing side and 0.07 on the outer (M2.c 0.005; the endcap is along the bar)
set SB0 0.45 ; set SB1 1.17 ; set DB0 1.43 ; set DB1 2.15
proc half {name x y side} {
    global fet W16 DB0 DB1
    place $name sg13_lv_nmos $x $y w 2.0 nf 16 {*}$fet
    for {set k 0} {$k <= 16} {incr k} {
        set c [sx $x $k]
        if {$k % 2 == 0} { vs $c [expr {$y+0.62}] [expr {$y+1.04}] } \
        else            { vs $c [expr {$y+1.56}] [expr {$y+1.98}] }
    }
    r metal2 $x [expr {$y+$DB0}] [expr {$x+$W16}] [expr {$y+$DB1}] ;# drain bar
    # gate fed at the outer end
    if {$side < 0} {
        r metal1 [expr {$x-1.05}] [expr {$y+0.07}] [expr {$x+0.3}] [expr {$y+0.23}]
        v 1 [expr {$x-0.75}] [expr {$y+0.15}] 0.15
    } else {
        r metal1 [expr {$x+$W16-0.3}] [expr {$y+0.07}] [expr {$x+$W16+1.05}] [expr {$y+0.23}]
        v 1 [expr {$x+$W16+0.75}] [expr {$y+0.15}] 0.15
    }
}
half xa1 $XL $YT -1
half xb1 $XR $YT  1
half xb2 $XL $YB -1
half xa2 $XR $YB  1
# source bars, joined across the axis
foreach y [list $YB $YT] {
    r metal2 $XL [expr {$y+$SB0}] [expr {$XR+$W16}] [expr {$y+$SB1}]
    v 2 0 [expr {$y+0.83}]
}
# M3 tracks beside the quad: op at -10 and +11.2, on at -11.2 and +10
r metal3 -10.3 -2.2 -9.7 7.6
r metal3 -11.5 -1.0 -10.9 8.8
r metal3  9.7 -1.0 10.3 8.8
r metal3 10.9 -2.2 11.5 7.6
# A1: drain op (-10), gate on (-11.2); B2: drain on (-11.2), gate op (-10)
r metal2 -10.3 [expr {$YT+$DB0}] [expr {$XL+0.1}] [expr {$YT+$DB1}] ; v 2 -10.0 [expr {$YT+1.77}]
r metal2 -11.5 $YT [expr {$XL-0.6}] [expr {$YT+0.3}]                ; v 2 -11.2 [expr {$YT+0.15}]
r metal2 -11.5 [expr {$YB+$DB0}] [expr {$XL+0.1}] [expr {$YB+$DB1}] ; v 2 -11.2 [expr {$YB+1.77}]
r metal2 -10.3 $YB [expr {$XL-0.6}] [expr {$YB+0.3}]                ; v 2 -10.0 [expr {$YB+0.15}]
# B1: drain on (+10), gate op (+11.2); A2: drain op (+11.2), gate on (+10)
set xre [expr {$XR+$W16}]
r metal2 [expr {$xre-0.1}] [expr {$YT+$DB0}] 10.3 [expr {$YT+$DB1}] ; v 2 10.0 [expr {$YT+1.77}]
r metal2 [expr {$xre+0.6}] $YT 11.5 [expr {$YT+0.3}]                ; v 2 11.2 [expr {$YT+0.15}]
r metal2 [expr {$xre-0.1}] [expr {$YB+$DB0}] 11.5 [expr {$YB+$DB1}] ; v 2 11.2 [expr {$YB+1.77}]
r metal2 [expr {$xre+0.6}] $YB 10.3 [expr {$YB+0.3}]                ; v 2 10.0 [expr {$YB+0.15}]
# crossings: above, op on M4 and on on M5; below, on on M4 and op on M5 (equal op and on routes)
r metal4 -13.9 7.0 11.5 7.6
v 3 -10.0 7.3 ; v 3 11.2 7.3
r metal5 -11.5 8.2 14.05 8.8
stack 3 5 -11.2 8.5 ; stack 3 5 10.0 8.5
r metal4 -11.5 -1.0 10.3 -0.4
v 3 -11.2 -0.7 ; v 3 10.0 -0.7
r metal5 -10.3 -2.2 11.5 -1.6
stack 3 5 -10.0 -1.9 ; stack 3 5 11.2 -1.9
# risers to the TopMetal1 planes over the capacitors
stack 4 6 -13.6 7.3
v 5 13.6 8.5
r metal6 -14.5 6.5 -12.7 15.0
r metal6 12.7 6.5 14.5 15.0

# ---- substrate ties: ring round the pair, a row between its rows, columns up the switch column
foreach {y1 y2} {-3.0 -2.5 2.85 3.35 6.5 7.0} { tap ptap -12.8 $y1 12.8 $y2 }
tap ptap -12.8 -3.0 -12.3 7.0
tap ptap 12.3 -3.0 12.8 7.0
r metal1 -7.3 6.5 -6.8 44.4 ; tap ptap -7.3 14.0 -6.8 44.4
r metal1 6.8 6.5 7.3 44.4 ;   tap ptap 6.8 14.0 7.3 44.4

# ---- tail: nf 5 x 2 um, drains to the source bars by the M3 line on the axis
set XT -1.425
set YTl -5.7
place xmt sg13_lv_nmos $XT $YTl w 2.0 nf 5 {*}$fet
foreach k {1 3 5} { vs [sx $XT $k] [expr {$YTl+1.56}] [expr {$YTl+1.98}] }
r metal2 $XT [expr {$YTl+1.41}] [expr {$XT+[aw 5]}] [expr {$YTl+2.13}]
v 2 0 [expr {$YTl+1.77}]
r metal3 -0.3 [expr {$YTl+1.41}] 0.3 [expr {$YT+1.13}]
foreach k {0 2 4} { set c [sx $XT $k] ; r metal1 [expr {$c-0.13}] [expr {$YTl+2.2}] [expr {$c+0.13}] -2.6 }
r metal1 [expr {$XT-1.05}] [expr {$YTl+0.07}] [expr {$XT+0.3}] [expr {$YTl+0.23}]
v 1 [expr {$XT-0.75}] [expr {$YTl+0.15}] 0.15
# g: tail gate, coupling capacitor's bottom plate, bias resistor, discharge device
r metal2 -2.325 -7.35 -2.025 [expr {$YTl+0.3}]
r metal2 -3.35 -7.35 -2.025 -7.05
place xcc cap_cmim -10.0 -14.0 w 6.0 l 6.0 doports 0
stack 2 5 -3.2 -7.2
stack 2 5 -3.2 -13.6
place xrb rppd -26.0 -15.5 w 0.5 l 20 bar 0 guard 0 doports 0
select cell xrb ; rotate 90
r metal2 -5.515 -15.43 -3.05 -15.07
r metal2 -3.35 -15.43 -3.05 -13.45

# ---- enable and bias switch: MIP/MIN invert en; MP passes vb to the resistor; MD discharges g
place xmip sg13_lv_pmos -33.0 -12.6 w 0.6 nf 1 {*}$fet
place xmp  sg13_lv_pmos -30.0 -12.6 w 1.0 nf 1 {*}$fet
place xmin sg13_lv_nmos -33.0 -15.3 w 0.3 nf 1 {*}$fet
place xmd  sg13_lv_nmos -30.0 -15.3 w 0.5 nf 1 {*}$fet
r nwell -33.6 -13.0 -28.2 -9.4
tap ntap -33.3 -10.4 -28.5 -9.9
tap ptap -33.6 -17.2 -28.5 -16.7
# en: both gates, on M3 at the left
r metal1 -32.54 -12.95 -32.03 -12.37 ; v 1 -32.285 -12.8
r metal1 -32.85 -15.65 -32.34 -15.07 ; v 1 -32.595 -15.5
r metal2 -33.75 -12.95 -32.285 -12.65 ; v 2 -33.6 -12.8
r metal2 -33.75 -15.65 -32.595 -15.35 ; v 2 -33.6 -15.5
r metal3 -33.75 -15.65 -33.45 -12.65
# enb: inverter drains to the MP and MD gates
v 1 -32.03 -11.85
v 1 -32.34 -14.70
r metal1 -29.54 -12.95 -29.03 -12.37 ; v 1 -29.285 -12.8
r metal1 -29.85 -15.65 -29.34 -15.07 ; v 1 -29.595 -15.5
r metal2 -31.15 -15.65 -30.85 -11.7
r metal2 -32.03 -12.0 -30.85 -11.7
r metal2 -32.34 -14.85 -30.85 -14.55
r metal2 -31.15 -12.95 -29.285 -12.65
r metal2 -31.15 -15.65 -29.595 -15.35
# vb (MP source), vbs (MP drain to the resistor), g (MD drain)
v 1 -29.54 -11.45 0.15
r metal2 -29.69 -11.6 -29.39 -9.0
v 1 -29.03 -12.01 0.15
r metal2 -29.18 -12.21 -28.35 -11.81 ; v 2 -28.55 -12.01
r metal3 -28.75 -12.21 -25.66 -11.81
r metal3 -25.96 -15.4 -25.66 -11.81 ; v 2 -25.81 -15.25
v 1 -29.34 -14.65
r metal2 -29.34 -14.8 -27.3 -14.5
r metal2 -27.6 -14.8 -27.3 -7.05
r metal2 -27.6 -7.35 -3.05 -7.05
# vdd (MIP source, ntap); vss (MIN and MD sources, ptap), tied to the ring on M2
r metal1 -32.67 -11.70 -32.41 -10.3
r metal1 -33.4 -14.86 -32.72 -14.70 ; r metal1 -33.4 -17.2 -33.14 -14.70
r metal1 -30.6 -14.86 -29.72 -14.70 ; r metal1 -30.6 -17.2 -30.34 -14.70
v 1 -28.8 -16.95
r metal2 -28.8 -17.1 -12.4 -16.8
v 2 -12.55 -16.95
r metal3 -12.7 -17.1 -12.4 -2.6
v 2 -12.55 -2.75 ; v 1 -12.55 -2.75

# ---- trim bank: unit 4.4 um MIM, rows by bit weight, mirrored about the axis (A: op to x, B: on to y)
set u 5.6
set rows {0 14.0 1 1 20.4 2 2 26.8 4 3 33.2 4 3 38.8 4}
foreach {k y n} $rows {
    for {set c 0} {$c < $n} {incr c} {
        place xc${k}a_${c}_[expr {int($y)}] cap_cmim [expr {-6.8-$u*($c+1)}] $y w 4.4 l 4.4 doports 0
        place xc${k}b_${c}_[expr {int($y)}] cap_cmim [expr {6.8+$u*$c}] $y w 4.4 l 4.4 doports 0
    }
}
# switches on the axis, each split in two mirrored halves; pull-downs beside them
set sw {0 15.8 1 1 22.2 2 2 28.6 4 3 37.8 8}
foreach {k Y nh} $sw {
    set W [aw $nh]
    set xl [expr {-0.5-$W}]
    place xs${k}l sg13_lv_nmos $xl $Y w 2.0 nf $nh {*}$fet
    place xs${k}r sg13_lv_nmos 0.5 $Y w 2.0 nf $nh {*}$fet
    set xs {} ; set ys {}
    for {set j 0} {$j <= $nh} {incr j} {
        if {$j % 2 == 0} { lappend xs [sx $xl $j] } else { lappend ys [sx $xl $j] }
        if {($nh-$j) % 2 == 0} { lappend ys [sx 0.5 $j] } else { lappend xs [sx 0.5 $j] }
    }
    foreach c $xs { r metal1 [expr {$c-0.15}] [expr {$Y+0.6}] [expr {$c+0.15}] [expr {$Y+0.9}] ; pad via1 $c [expr {$Y+0.75}] 0.1 }
    foreach c $ys { r metal1 [expr {$c-0.15}] [expr {$Y+1.45}] [expr {$c+0.15}] [expr {$Y+1.75}] ; pad via1 $c [expr {$Y+1.6}] 0.1 }
    set xmax [tcl::mathfunc::max {*}$xs]
    set ymin [tcl::mathfunc::min {*}$ys]
    r metal2 -6.65 [expr {$Y+0.6}] [expr {$xmax+0.15}] [expr {$Y+0.9}]
    r metal2 [expr {$ymin-0.15}] [expr {$Y+1.45}] 6.65 [expr {$Y+1.75}]
    r metal5 -6.85 [expr {$Y+0.55}] -6.35 [expr {$Y+0.95}] ; stack 2 5 -6.5 [expr {$Y+0.75}]
    r metal5 6.35 [expr {$Y+1.4}] 6.85 [expr {$Y+1.8}]     ; stack 2 5 6.5 [expr {$Y+1.6}]
    # gates joined across the axis, fed on M2 from the left edge
    r metal1 [expr {$xl+0.15}] [expr {$Y+0.07}] [expr {0.5+$W-0.15}] [expr {$Y+0.23}]
    v 1 0 [expr {$Y+0.15}] 0.15
    r metal2 -46.5 $Y 0.15 [expr {$Y+0.3}]
    lab trim$k metal2 -46.5 $Y -46.2 [expr {$Y+0.3}]
    # pull-downs: x (left) and y (right) to vss when the bit is off
    set yp [expr {$Y+0.15}]
    place xp${k}a sg13_lv_nmos -6.4 $yp w 0.3 nf 1 {*}$fet
    place xp${k}b sg13_lv_nmos 5.59 $yp w 0.3 nf 1 {*}$fet
    v 1 -5.74 [expr {$Y+0.75}]
    r metal1 5.61 [expr {$yp+0.44}] 5.87 [expr {$Y+1.75}] ; v 1 5.74 [expr {$Y+1.6}]
    r metal1 -7.3 [expr {$yp+0.44}] -6.12 [expr {$yp+0.60}]
    r metal1 6.12 [expr {$yp+0.44}] 7.3 [expr {$yp+0.60}]
    r metal1 -6.125 [expr {$Y+0.07}] [expr {$xl+0.3}] [expr {$Y+0.23}]
    r metal1 -6.125 [expr {$Y+0.07}] -5.865 [expr {$yp+0.23}]
    r metal1 [expr {0.5+$W-0.3}] [expr {$Y+0.07}] 6.125 [expr {$Y+0.23}]
    r metal1 5.865 [expr {$Y+0.07}] 6.125 [expr {$yp+0.23}]
}
# fixed capacitors outside the bank, bottom plates to vss
set cfw [expr {$cf+1.2}]
place xcfp cap_cmim [expr {-30.2-$cfw}] 14.0 w $cf l $cf doports 0
place xcfn cap_cmim 30.2 14.0 w $cf l $cf doports 0
set xv [expr {-30.2-$cfw+0.7}]
r metal5 [expr {$xv-0.4}] 13.3 [expr {$xv+0.4}] 14.1 ; stack 2 5 $xv 13.3
r metal5 [expr {-$xv-0.4}] 13.3 [expr {-$xv+0.4}] 14.1 ; stack 2 5 [expr {-$xv}] 13.3
r metal2 $xv 13.15 [expr {-$xv}] 13.45
v 1 -7.05 13.3 ; v 1 7.05 13.3
# tank resistor across the axis above the bank's switches
place xrf rppd -2.33 45.6 w 1.0 l 3.8 bar 0 guard 0 doports 0
select cell xrf ; rotate 90
r metal2 -9.7 45.8 -2.0 46.4 ; stack 2 6 -9.5 46.1
r metal2 2.0 45.8 9.7 46.4 ;   stack 2 6 9.5 46.1
# TopMetal1 planes: op over the left capacitors, on over the right
set xo [expr {-30.2-$cfw+0.8}]
r metal6 $xo 14.8 -7.6 43.6
r metal6 -10.6 43.6 -8.4 47.2
r metal6 7.6 14.8 [expr {-$xo}] 43.6
r metal6 8.4 43.6 10.6 47.2

# ---- ports
lab op   metal6 -12.0 30.0 -10.0 32.0
lab on   metal6 10.0 30.0 12.0 32.0
lab inj  metal6 -8.0 -11.0 -6.0 -9.0
lab vb   metal2 -29.69 -9.3 -29.39 -9.0
lab en   metal3 -33.75 -14.0 -33.45 -13.7
lab vdd  metal1 -33.3 -10.4 -32.8 -9.9
lab vss  metal1 -12.8 -3.0 -12.3 -2.5

select top cell
gds write $out
quit -noprompt
