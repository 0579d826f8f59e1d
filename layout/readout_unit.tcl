# readout unit layout

# device sizes and counts
set mirror_n     4      ;# series devices in each mirror stack, half of them in each row of chains
set mirror_in_w  6
set mirror_out_w 6.25
set mirror_l     20
set casc_w       4
set casc_l       8
set sink_casc_w  2
set sink_casc_l  4
set sink_n       1      ;# series devices of the sink mirror, one row each
set sink_w       4
set sink_l       20
set triode_n     6      ;# series devices of the triode stack, one row each
set triode_w     0.42
set triode_l     20
set cint_side    40.6
set csupp_side   22.4
set clamp_w      2
set clamp_l      1

# The MIM top plates are contacted over a tenth of their area. Magic's
# extraction counts the metal4 over a plate against metal3 once more on top
# of the MIM device: 143 fF on C_INT contacted whole, 19 fF at a tenth.
set mim_contact_pct 10

# dummies at the ends of the mirror rows and above and below them
set dummy_l      1
set dummy_row_w  1

# Pitch of the array. Column lines run top to bottom on metal5, row lines
# edge to edge on metal4 (metal1 and metal2 along the bottom edge), so that
# the cell abuts its neighbours. Wells and devices keep 1 um from the edges.
set cell 100.0
set y_rsel  0.5     ;# metal1
set y_col   1.2     ;# metal2, to its column
set y_vbn   1.7     ;# metal1, to its column
set y_vsupp 2.2     ;# metal2, to its column
set y_shield 1.8    ;# metal2 on vss from here to C_SUPP, over col
set row_y [dict create vss 46.3 rst 47.5 vrst 48.5 vnc 49.5 vcl 50.6 supp 51.8 \
  vpc 53.0 vdd 99.0 sel4 84.2 sel3 85.15 sel2 86.1 sel1 87.05 vinj 92.7]
set col_x [dict create vdd 2.0 vbn 5.2 vss 8.4 vsupp 11.6 col 14.8]
set col_w 1.6

units microns
snap internal
load readout_unit

# paint a box in microns
proc rect {layer x1 y1 x2 y2} {
  if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
  if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
  box ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}

# paint a square pad centred on a point
proc pad {layer x y {size 0.6}} {
  set h [expr {$size / 2.0}]
  rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# draw a contact of 0.5 um with 0.6 um pads on both layers
proc via {cut lower upper x y} {
  pad $lower $x $y
  pad $upper $x $y
  pad $cut $x $y 0.5
}
proc v1 {x y} {via via1 m1 m2 $x $y}
proc v2 {x y} {via via2 m2 m3 $x $y}
proc v3 {x y} {via via3 m3 m4 $x $y}
proc v4 {x y} {
  pad m4 $x $y 1.2
  pad m5 $x $y 1.6
  pad via4 $x $y 1.2
}

# run a row line on metal4 and a column line on metal5 across the cell
proc row {name} {
  global row_y cell
  rect m4 0 [expr {[dict get $row_y $name] - 0.2}] $cell [expr {[dict get $row_y $name] + 0.2}]
}
proc column {name} {
  global col_x col_w cell
  set h [expr {$col_w / 2.0}]
  set x [dict get $col_x $name]
  rect m5 [expr {$x - $h}] 0 [expr {$x + $h}] $cell
}
proc RY {name} {global row_y; return [dict get $row_y $name]}
proc CX {name} {global col_x; return [dict get $col_x $name]}
proc mc {x y} {
  pad li $x $y
  pad m1 $x $y
  pad mcon $x $y 0.4
}

# draw wires of 0.4 um between two points, horizontal then vertical
proc hw {layer x1 x2 y {w 0.4}} {
  set h [expr {$w / 2.0}]
  rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}
proc vw {layer x y1 y2 {w 0.4}} {
  set h [expr {$w / 2.0}]
  rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}
proc lw {layer x1 y1 x2 y2 {w 0.4}} {
  hw $layer $x1 $x2 $y1 $w
  vw $layer $x2 $y1 $y2 $w
}

# draw a tap strip with its contact to metal1
proc tap {diff cont x1 y1 x2 y2} {
  rect $diff $x1 $y1 $x2 $y2
  rect $cont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
  rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.12}] [expr {$x2 - 0.04}] [expr {$y2 - 0.12}]
  rect mcon [expr {$x1 + 0.25}] [expr {$y1 + 0.12}] [expr {$x2 - 0.25}] [expr {$y2 - 0.12}]
  rect m1 [expr {$x1 + 0.19}] [expr {$y1 + 0.06}] [expr {$x2 - 0.19}] [expr {$y2 - 0.06}]
}
proc ptap {x1 y1 x2 y2} {tap mvpsd mvpsc $x1 $y1 $x2 $y2}
proc ntap {x1 y1 x2 y2} {tap mvnsd mvnsc $x1 $y1 $x2 $y2}

# place a kit cell with its origin on a point
proc place {name x y} {
  select cell $name
  lassign [box values] x1 y1 x2 y2
  move e [expr {$x - ($x1 + $x2) / 2.0}]um
  move n [expr {$y - ($y1 + $y2) / 2.0}]um
  select clear
}

# place a g5v0d10v5 device, gate length along x, and note its terminals
proc mos {name type w l x y args} {
  global term
  box 0 0 0 0
  magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 $name w $w l $l nf 1 guard 0 {*}$args
  place $name $x $y
  set gate [expr {$type eq "pfet" ? 0.32 : 0.275}]
  set term($name,l) [expr {$x - $l / 2.0 - 0.145}]
  set term($name,r) [expr {$x + $l / 2.0 + 0.145}]
  set term($name,x) $x
  set term($name,y) $y
  set term($name,t) [expr {$y + $w / 2.0 + $gate}]
  set term($name,b) [expr {$y - $w / 2.0 - $gate}]
  set term($name,lg) [expr {$x - $l / 2.0 + 0.02}]
  set term($name,rg) [expr {$x + $l / 2.0 - 0.02}]
  set term($name,w) $w
}
proc T {name key} {global term; return $term($name,$key)}

# draw via1 pads on a source or drain column, and on a gate strip clear of the columns
proc sd {name side} {v1 [T $name $side] [T $name y]}
proc gate {name side} {
  set dy [expr {$side eq "t" ? 0.25 : -0.25}]
  rect m1 [expr {[T $name x] - 0.2}] [T $name $side] [expr {[T $name x] + 0.2}] [expr {[T $name $side] + $dy}]
  v1 [T $name x] [expr {[T $name $side] + $dy}]
  return [expr {[T $name $side] + $dy}]
}

# run a column sideways on metal1 to a via1 pad
proc stub {name side dx} {
  set x [T $name $side]
  set y [T $name y]
  set h [expr {min(0.2, [T $name w] / 2.0)}]
  rect m1 $x [expr {$y - $h}] [expr {$x + $dx}] [expr {$y + $h}]
  v1 [expr {$x + $dx}] $y
  return [expr {$x + $dx}]
}

# run an li column sideways to a contact up to metal2
proc listub {name side dx} {
  set x [T $name $side]
  set y [T $name y]
  rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + $dx}] [expr {$y + 0.085}]
  mc [expr {$x + $dx}] $y
  v1 [expr {$x + $dx}] $y
  return [expr {$x + $dx}]
}

# label a port on a metal pad
proc pin {name layer x y index} {
  pad $layer $x $y 0.4
  box [expr {$x - 0.2}]um [expr {$y - 0.2}]um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
  label $name c $layer
  port make $index
}
proc probe {name layer x y} {
  box ${x}um ${y}um ${x}um ${y}um
  label $name c $layer
}

# ------------------------------------------------------------------
# PMOS mirror, four rows of chains about a common centroid:
# input, output, output, input from the top, sources on the left

set chain_n [expr {$mirror_n / 2}]
if {$mirror_n % 2} {error "mirror_n must be even"}
set pitch [expr {$mirror_l + 0.29}]
set chain_len [expr {$chain_n * $pitch + 0.29}]
set mx1 94.0
set mx0 [expr {$mx1 - $chain_len}]
set mxc [expr {($mx0 + $mx1) / 2.0}]

set wd $dummy_row_w
set y_dt [expr {97.5 - $wd / 2.0}]
set y1 [expr {97.5 - $wd - 2.0 - $mirror_in_w / 2.0}]
set y2 [expr {$y1 - $mirror_in_w / 2.0 - 2.0 - $mirror_out_w / 2.0}]
set y3 [expr {$y2 - $mirror_out_w - 2.0}]
set y4 [expr {$y3 - $mirror_out_w / 2.0 - 2.0 - $mirror_in_w / 2.0}]
set y_db [expr {$y4 - $mirror_in_w / 2.0 - 2.0 - $wd / 2.0}]

# draw one row of series devices sharing diffusion
proc chain {prefix first n w y} {
  global mirror_l mx0 pitch
  for {set i 0} {$i < $n} {incr i} {
    set x [expr {$mx0 + 0.29 + $mirror_l / 2.0 + $i * $pitch}]
    mos $prefix[expr {$first + $i}] pfet $w $mirror_l $x $y
  }
}
chain MDT 1 $chain_n $wd $y_dt
chain MMI 1 $chain_n $mirror_in_w $y1
chain MMO 1 $chain_n $mirror_out_w $y2
chain MMO [expr {$chain_n + 1}] $chain_n $mirror_out_w $y3
chain MMI [expr {$chain_n + 1}] $chain_n $mirror_in_w $y4
chain MDB 1 $chain_n $wd $y_db

# place a dummy at each end of every row
set xdl [expr {$mx0 - 2.0 - 0.29 - $dummy_l / 2.0}]
set xdr [expr {$mx1 + 2.0 + 0.29 + $dummy_l / 2.0}]
set i 0
foreach {y w} [list $y1 $mirror_in_w $y2 $mirror_out_w $y3 $mirror_out_w $y4 $mirror_in_w] {
  incr i
  mos MDL$i pfet $w $dummy_l $xdl $y
  mos MDR$i pfet $w $dummy_l $xdr $y
  rect m1 [expr {$xdl - 0.76}] [expr {$y - $w / 2.0 - 0.44}] [expr {$xdl + 0.76}] [expr {$y + $w / 2.0 + 0.44}]
  rect m1 [expr {$xdr - 0.76}] [expr {$y - $w / 2.0 - 0.44}] [expr {$xdr + 0.76}] [expr {$y + $w / 2.0 + 0.44}]
}

# tie the dummy rows off whole
foreach y [list $y_dt $y_db] {
  rect m1 [expr {$mx0 + 0.03}] [expr {$y - $wd / 2.0 - 0.44}] [expr {$mx1 - 0.03}] [expr {$y + $wd / 2.0 + 0.44}]
  hw m1 [expr {$xdl}] [expr {$mx0 + 0.1}] $y
  hw m1 [expr {$mx1 - 0.1}] $xdr $y
}

# tap above and below, dummy columns on vdd
set y_tt [expr {$y_dt + $wd / 2.0 + 0.9}]
set y_tb [expr {$y_db - $wd / 2.0 - 0.9}]
ntap [expr {$xdl - 0.8}] $y_tt [expr {$xdr + 0.8}] [expr {$y_tt + 0.6}]
ntap [expr {$xdl - 0.8}] [expr {$y_tb - 0.6}] [expr {$xdr + 0.8}] $y_tb
vw m1 $xdl [expr {$y_tb - 0.3}] [expr {$y_tt + 0.3}] 1.0
vw m1 $xdr [expr {$y_tb - 0.3}] [expr {$y_tt + 0.3}] 1.0

# tie the top stacks' sources to vdd
foreach y [list $y1 $y2] {
  hw m1 $xdl [expr {$mx0 + 0.2}] $y
}

# join the gates: fill the inner gaps, widen the outer strips
set gl [expr {$mx0 + 0.29 + 0.02}]
set gr [expr {$mx1 - 0.29 - 0.02}]
rect m1 $gl [expr {$y2 + $mirror_out_w / 2.0 + 0.205}] $gr [expr {$y1 - $mirror_in_w / 2.0 - 0.205}]
rect m1 $gl [expr {$y3 + $mirror_out_w / 2.0 + 0.205}] $gr [expr {$y2 - $mirror_out_w / 2.0 - 0.205}]
rect m1 $gl [expr {$y4 + $mirror_in_w / 2.0 + 0.205}] $gr [expr {$y3 - $mirror_out_w / 2.0 - 0.205}]
set yg1 [expr {$y1 + $mirror_in_w / 2.0 + 0.55}]
set yg4 [expr {$y4 - $mirror_in_w / 2.0 - 0.55}]
rect m1 $gl [expr {$y1 + $mirror_in_w / 2.0 + 0.205}] $gr [expr {$yg1 + 0.3}]
rect m1 $gl [expr {$yg4 - 0.3}] $gr [expr {$y4 - $mirror_in_w / 2.0 - 0.205}]
set yq12 [expr {($y1 - $mirror_in_w / 2.0 + $y2 + $mirror_out_w / 2.0) / 2.0}]
set yq23 [expr {($y2 - $mirror_out_w / 2.0 + $y3 + $mirror_out_w / 2.0) / 2.0}]
set yq34 [expr {($y3 - $mirror_out_w / 2.0 + $y4 + $mirror_in_w / 2.0) / 2.0}]
foreach y [list $yg1 $yq12 $yq23 $yq34 $yg4] {v1 $mxc $y}
vw m2 $mxc $yg1 $yg4

# n-taps on li in every gap between rows, so each row sees the same
# diffusion above and below, reached at the dummy columns
set yq01 [expr {($y_dt - $wd / 2.0 + $y1 + $mirror_in_w / 2.0) / 2.0}]
set yq45 [expr {($y4 - $mirror_in_w / 2.0 + $y_db + $wd / 2.0) / 2.0}]
foreach y [list $yq01 $yq12 $yq23 $yq34 $yq45] {
  rect mvnsd [expr {$xdl - 0.5}] [expr {$y - 0.215}] [expr {$xdr + 0.5}] [expr {$y + 0.215}]
  rect mvnsc [expr {$xdl - 0.38}] [expr {$y - 0.085}] [expr {$xdr + 0.38}] [expr {$y + 0.085}]
  rect li [expr {$xdl - 0.46}] [expr {$y - 0.085}] [expr {$xdr + 0.46}] [expr {$y + 0.085}]
  mc $xdl $y
  mc $xdr $y
}

# take the stack ends to via1 pads
set xpad [expr {$mx1 + 0.7}]
foreach y [list $y1 $y2 $y3 $y4] {
  hw m1 [expr {$mx1 - 0.2}] $xpad $y
  v1 $xpad $y
}
set xlink [expr {$mx0 - 0.7}]
foreach y [list $y3 $y4] {
  hw m1 $xlink [expr {$mx0 + 0.2}] $y
  v1 $xlink $y
}

# link input row 1 to row 4, output row 2 to row 3
set x_npci $xpad
set x_npco [expr {$mx1 + 1.9}]
set x_b [expr {$mx1 + 3.1}]
set x_a [expr {$mx1 + 4.3}]
lw m2 $xpad $y1 $x_a $yq34
v2 $x_a $yq34
hw m3 $xlink $x_a $yq34
v2 $xlink $yq34
vw m2 $xlink $yq34 $y4
lw m2 $xpad $y2 $x_b $yq23
v2 $x_b $yq23
hw m3 $xlink $x_b $yq23
v2 $xlink $yq23
vw m2 $xlink $yq23 $y3

# place the cascodes below, sources on the left
set y_cas [expr {$y_tb - 0.6 - 4.3}]
mos MCO pfet $casc_w $casc_l [expr {98.0 - $casc_l / 2.0 - 0.145}] $y_cas
mos MCI pfet $casc_w $casc_l [expr {[T MCO x] - 11.0}] $y_cas
rect nwell [expr {[T MCI l] - 1.0}] [expr {[T MCI b] - 0.6}] 98.9 [expr {$y_tt + 0.95}]
rect nwell [expr {$xdl - 1.3}] [expr {$y_tb - 1.6}] 98.9 [expr {$y_tt + 0.95}]

# join the output stack to its cascode
lw m2 $xpad $y3 $x_npco [expr {$y_cas + 1.0}]
hw m2 $x_npco [T MCO l] [expr {$y_cas + 1.0}]
v1 [T MCO l] [expr {$y_cas + 1.0}]

# join the input stack to its cascode over the other on metal3
set yq [expr {$y_cas + 3.3}]
vw m2 $x_npci $y4 $yq
v2 $x_npci $yq
hw m3 [T MCI l] $x_npci $yq
v2 [T MCI l] $yq
vw m2 [T MCI l] $yq $y_cas
v1 [T MCI l] $y_cas

# join the diode node to the input cascode drain
set ynd [expr {$y_cas + 4.3}]
vw m2 $mxc $yg4 $ynd
hw m2 $mxc [T MCI r] $ynd
vw m2 [T MCI r] $ynd $y_cas
v1 [T MCI r] $y_cas

# cascode gates
rect m1 [expr {[T MCI lg] - 0.1}] [expr {[T MCI b] - 0.115}] 99.6 [expr {[T MCI b] + 0.115}]
v1 99.3 [T MCI b]
vw m2 99.3 [T MCI b] [RY vpc]
v2 99.3 [RY vpc]
v3 99.3 [RY vpc]

# ------------------------------------------------------------------
# bolometer inputs: injection, select, select inverters and the idle NOR

set xcol {5.0 14.5 24.0 33.5}
set y_bol {94.0 95.2 96.5 96.5}   ;# metal4 from the injection sources
set y_inj 95.0
set y_n2 89.0
set y_sel 83.0
set y_inv 78.0
set y_nor 73.0
foreach k {1 2 3 4} {
  set x [lindex $xcol [expr {$k - 1}]]
  mos MINJ$k nfet 4 1 $x $y_inj
  mos MSI${k}N nfet 1 0.5 [expr {$x - 1.8}] $y_n2
  mos MNR${k}N nfet 1 0.5 [expr {$x + 2.2}] $y_n2
  mos MSEL$k pfet 2 0.5 [expr {$x + 1.04}] $y_sel
  mos MSI${k}P pfet 2 0.5 [expr {$x - 1.8}] $y_inv
  mos MNR${k}P pfet 2 0.5 [expr {$x + 2.2}] $y_nor

  # take the bolometer terminal up to metal4
  sd MINJ$k l
  set yb [lindex $y_bol [expr {$k - 1}]]
  vw m2 [T MINJ$k l] $y_inj $yb 0.6
  v2 [T MINJ$k l] $yb
  v3 [T MINJ$k l] $yb

  # join the injection drain and the select switch
  sd MINJ$k r
  sd MSEL$k l
  vw m2 [T MINJ$k r] $y_inj $y_sel

  # drive the inverter and NOR gates from sel
  set xs [expr {$x - 0.3}]
  set ysn [T MSI${k}N b]
  rect m1 [T MSI${k}N lg] [expr {$ysn - 0.115}] [T MNR${k}N rg] [expr {$ysn + 0.115}]
  v1 $xs $ysn
  set ysp [T MSI${k}P b]
  rect m1 [T MSI${k}P lg] [expr {$ysp - 0.115}] [expr {$xs + 0.3}] [expr {$ysp + 0.115}]
  v1 $xs $ysp
  set ysq [T MNR${k}P t]
  rect m1 [expr {$xs - 0.3}] [expr {$ysq - 0.115}] [T MNR${k}P rg] [expr {$ysq + 0.115}]
  v1 $xs $ysq
  vw m2 $xs $ysn $ysq
  set ysm [RY sel$k]
  v2 $xs $ysm
  v3 $xs $ysm

  # drive the select gate
  sd MSI${k}N r
  sd MSI${k}P r
  vw m2 [T MSI${k}N r] $y_n2 $y_inv
  set ysb [T MSEL$k b]
  v1 [T MSI${k}N r] $ysb
  rect m1 [T MSI${k}N r] [expr {$ysb - 0.115}] [T MSEL$k rg] [expr {$ysb + 0.115}]

  # put the select switch on the diode line
  sd MSEL$k r
  v2 [T MSEL$k r] $y_sel

  # tie sources to the rails
  sd MSI${k}N l
  vw m2 [T MSI${k}N l] $y_n2 91.0
  v1 [T MSI${k}N l] 91.0
  sd MNR${k}N l
  vw m2 [T MNR${k}N l] $y_n2 91.0
  v1 [T MNR${k}N l] 91.0
  sd MSI${k}P l
  vw m2 [T MSI${k}P l] $y_inv 69.0
  v1 [T MSI${k}P l] 69.0

  # join the NOR outputs on the idle line
  sd MNR${k}N r
  v2 [T MNR${k}N r] $y_n2
}

# injection gates, up to their row
dict set row_y vinj [T MINJ1 b]
rect m1 0.8 [expr {[T MINJ1 b] - 0.115}] [expr {[T MINJ4 rg]}] [expr {[T MINJ1 b] + 0.115}]
v1 1.2 [RY vinj]
v2 1.2 [RY vinj]
v3 1.2 [RY vinj]

# chain the NOR's series PMOS
sd MNR1P l
vw m2 [T MNR1P l] $y_nor 69.0
v1 [T MNR1P l] 69.0
foreach k {1 2 3} {
  set n [expr {$k + 1}]
  hw m1 [T MNR${k}P r] [T MNR${n}P l] $y_nor
}
sd MNR4P r
set x_idle [T MNR4P r]
hw m3 [T MNR1N r] $x_idle $y_n2
vw m2 $x_idle $y_nor $y_n2

# run the diode line to the mirror
hw m3 [T MSEL1 r] $mxc $y_sel
v2 $mxc $y_sel

# tap and well the inputs
ptap 1.0 90.7 38.0 91.3
rect nwell 1.0 67.6 40.0 85.2
ntap 1.6 68.7 39.6 69.3

# ------------------------------------------------------------------
# capacitors

set ci_x 78.6
set ci_y 22.8
set cs_x 43.6
set cs_y 13.7
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CINT w $cint_side l $cint_side wmax 41 lmax 41 ccov $mim_contact_pct
place CINT $ci_x $ci_y
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CSUPP w $csupp_side l $csupp_side wmax 41 lmax 41 ccov $mim_contact_pct
place CSUPP $cs_x $cs_y
set ci_top [expr {$ci_y + $cint_side / 2.0 - 0.2}]
set x_hub [expr {$ci_x - 0.73}]

# join the bottom plates
rect m3 [expr {$cs_x + $csupp_side / 2.0}] 2.3 [expr {$ci_x - $cint_side / 2.0}] 4.0

# ------------------------------------------------------------------
# sink cascode, reset and idle switches under C_INT

set y_top 39.5
mos MSC nfet $sink_casc_w $sink_casc_l 62.0 $y_top
mos MRST nfet 1 0.5 67.0 $y_top
mos MIDLE nfet 1 0.5 70.2 $y_top

# join nint and vrst between neighbours
hw m1 [T MSC r] [T MRST l] $y_top
hw m1 [T MRST r] [T MIDLE l] $y_top
set x_nb [expr {([T MSC r] + [T MRST l]) / 2.0}]
set x_vb [expr {([T MRST r] + [T MIDLE l]) / 2.0}]
v1 $x_nb $y_top
sd MIDLE r
vw m2 $x_nb $y_top 37.5
vw m2 [T MIDLE r] $y_top 37.5
hw m2 $x_nb $x_hub 37.5
vw m2 $x_hub 37.5 44.8

# take nint off the top plate's contact strip on metal4
rect m4 [expr {$x_hub - 0.3}] [expr {$ci_top - 0.9}] [expr {$x_hub + 0.3}] 45.1
v2 $x_hub 44.8
v3 $x_hub 44.8

# take gates and vrst over C_INT's top edge up to their rows
set yg [gate MSC t]
vw m2 [T MSC x] $yg [RY vnc]
v2 [T MSC x] [RY vnc]
v3 [T MSC x] [RY vnc]
set yg [gate MRST t]
vw m2 [T MRST x] $yg [RY rst]
v2 [T MRST x] [RY rst]
v3 [T MRST x] [RY rst]
v1 $x_vb $y_top
vw m2 $x_vb $y_top [RY vrst]
v2 $x_vb [RY vrst]
v3 $x_vb [RY vrst]
set yg [gate MIDLE t]
vw m2 [T MIDLE x] $yg 46.5
v2 [T MIDLE x] 46.5
hw m3 $x_idle [T MIDLE x] 46.5
v2 $x_idle 46.5
vw m2 $x_idle 46.5 $y_nor

# clamp from vdd onto nint beside the idle switch, source on the left
mos MCL nfet $clamp_w $clamp_l [expr {[T MIDLE r] + 1.4 + $clamp_l / 2.0}] $y_top
hw m1 [T MIDLE r] [T MCL l] $y_top
set yg [gate MCL t]
vw m2 [T MCL x] $yg [RY vcl]
v2 [T MCL x] [RY vcl]
v3 [T MCL x] [RY vcl]
set x_cd [stub MCL r 0.8]
vw m2 $x_cd $y_top 45.9
v2 $x_cd 45.9

# sink mirror rows in a serpentine
set sink_x [expr {57.6 + 0.29 + $sink_l / 2.0}]
set sink_pitch [expr {$sink_w + 2.5}]
set y_s1 [expr {34.0 - $sink_w / 2.0}]
for {set i 1} {$i <= $sink_n} {incr i} {
  mos MSM$i nfet $sink_w $sink_l $sink_x [expr {$y_s1 - ($i - 1) * $sink_pitch}]
}
set y_sn [T MSM$sink_n y]

# join the cascode source to the first row
set yg [stub MSM1 l -0.75]
sd MSC l
vw m2 [T MSC l] $y_top 36.5
hw m2 [T MSC l] $yg 36.5
vw m2 $yg 36.5 $y_s1

# link the rows at alternate ends
for {set i 1} {$i < $sink_n} {incr i} {
  set n [expr {$i + 1}]
  set side [expr {$i % 2 ? "r" : "l"}]
  set dx [expr {$i % 2 ? 0.75 : -0.75}]
  set xa [expr {[T MSM$i $side] + $dx}]
  hw m1 [T MSM$i $side] $xa [T MSM$i y]
  hw m1 [T MSM$n $side] $xa [T MSM$n y]
  vw m1 $xa [T MSM$i y] [T MSM$n y]
}
set side [expr {$sink_n % 2 ? "r" : "l"}]
set x_ns [stub MSM$sink_n $side [expr {$sink_n % 2 ? 0.75 : -0.75}]]

# join the sink gates and take them to the bottom edge
set sgl [T MSM1 lg]
set sgr [T MSM1 rg]
for {set i 1} {$i < $sink_n} {incr i} {
  set n [expr {$i + 1}]
  rect m1 $sgl [expr {[T MSM$n y] + $sink_w / 2.0 + 0.16}] $sgr [expr {[T MSM$i y] - $sink_w / 2.0 - 0.16}]
}
set yg [gate MSM1 t]
set yb [gate MSM$sink_n b]
vw m2 $sink_x $yg 2.6
v1 $sink_x 2.6
vw m1 $sink_x 2.6 $y_vbn
hw m1 $sink_x [CX vbn] $y_vbn

# tap above and below the sink rows
set y_ptt [expr {$y_s1 + $sink_w / 2.0 + 1.2}]
set y_ptb [expr {$y_sn - $sink_w / 2.0 - 1.8}]
ptap 57.6 $y_ptt 78.2 [expr {$y_ptt + 0.6}]
ptap 57.6 [expr {$y_ptb - 0.6}] 78.2 $y_ptb
vw m1 80.0 [expr {$y_ptb - 0.3}] [expr {$y_ptt + 0.3}]
hw m1 78.0 80.0 [expr {$y_ptt + 0.3}]
hw m1 78.0 80.0 [expr {$y_ptb - 0.3}]

# ------------------------------------------------------------------
# follower in its own p-well over deep n-well

set fx 93.0
set fy 37.5
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 MFOL w 2 l 1 nf 1 guard 1
place MFOL $fx $fy
set dnw [list [expr {$fx - 3.46}] [expr {$fy - 4.11}] [expr {$fx + 3.46}] [expr {$fy + 4.11}]]
rect pwell [expr {$fx - 2.2}] [expr {$fy - 2.8}] [expr {$fx + 2.2}] [expr {$fy + 2.8}]
units internal
box {*}[lmap v $dnw {expr {round($v * 200)}}]
sky130::mvdeep_nwell_draw
units microns

# tie the body ring to the source
mc [expr {$fx - 1.315}] $fy
hw m1 [expr {$fx - 1.315}] [expr {$fx - 0.645}] $fy
v1 [expr {$fx - 1.315}] $fy

# bring nint to the gate over C_INT's corner
set yg [expr {$fy + 1.275 + 0.25}]
rect m1 [expr {$fx - 0.2}] [expr {$fy + 1.275}] [expr {$fx + 0.2}] $yg
v1 $fx $yg
set x_h1 96.5
hw m2 $x_hub $x_h1 44.8
vw m2 $x_h1 44.8 [expr {$yg + 2.8}]
lw m2 $x_h1 [expr {$yg + 2.8}] $fx $yg

# join the output cascode drain
hw m1 [T MCO r] $x_h1 [expr {$y_cas - 0.8}]
v1 $x_h1 [expr {$y_cas - 0.8}]
vw m2 $x_h1 [expr {$y_cas - 0.8}] 44.8

# tie drain and well ring to vdd down the right edge
set x_vdd 97.4
v1 $x_vdd [expr {$y_tb - 0.3}]
vw m2 $x_vdd [expr {$y_tb - 0.3}] 3.9
v1 [expr {$fx + 0.645}] $fy
mc [expr {[lindex $dnw 2] + 0.03}] $fy
v1 [expr {[lindex $dnw 2] + 0.03}] $fy
hw m2 [expr {$fx + 0.645}] $x_vdd $fy

# clamp drain over C_INT's top edge to vdd
hw m3 $x_cd $x_vdd 45.9
v2 $x_vdd 45.9

# ------------------------------------------------------------------
# row select gate and its inverter under C_INT

set rs_x 88.0
mos MRSN nfet 4 0.5 $rs_x 22.0
mos MRSP pfet 8 0.5 $rs_x 9.0
mos MRIN nfet 1 0.5 94.5 22.0
mos MRIP pfet 2 0.5 94.5 9.0
rect nwell 83.0 3.0 98.9 15.6
ntap 84.0 3.6 98.4 4.2
ptap 81.0 26.0 98.0 26.6

# bring nfol down the left side
set x_nfol [stub MRSN l -1.0]
stub MRSP l -1.0
hw m2 $x_nfol [expr {$fx - 1.315}] $fy
vw m2 $x_nfol $fy 9.0

# take col down to the bottom edge
set x_col [stub MRSN r 1.0]
stub MRSP r 1.0
vw m2 $x_col 22.0 $y_col
hw m2 $x_col [CX col] $y_col

# drive the gates, rsel from the bottom edge
set yr [T MRSN b]
rect m1 81.0 [expr {$yr - 0.115}] [expr {[T MRIN rg]}] [expr {$yr + 0.115}]
rect m1 [T MRIN lg] [expr {$yr - 0.115}] [T MRIN rg] [T MRIN b]
v1 81.0 $yr
vw m2 81.0 $yr 2.6
v1 81.0 2.6
vw m1 81.0 2.6 $y_rsel
v1 94.5 $yr
set yg [gate MRIP t]
vw m2 94.5 $yr $yg
set x_rb [stub MRIN r 0.9]
stub MRIP r 0.9
vw m2 $x_rb 9.0 22.0
set yt [T MRSP t]
rect m1 [T MRSP lg] [expr {$yt - 0.115}] $x_rb [expr {$yt + 0.115}]
v1 $x_rb $yt

# inverter rails
sd MRIN l
vw m2 [T MRIN l] 22.0 26.3
v1 [T MRIN l] 26.3
sd MRIP l
vw m2 [T MRIP l] 9.0 3.9
v1 [T MRIP l] 3.9
v1 $x_vdd 3.9

# tie the taps to C_INT's bottom plate in its right margin
hw m1 80.0 99.5 26.3
v1 99.2 26.3
v2 99.2 26.3

# ------------------------------------------------------------------
# triode stack under C_SUPP, in a serpentine from nsrc at the top right

set tx [expr {$cs_x - 0.8}]
set ty0 5.0
for {set i 1} {$i <= $triode_n} {incr i} {
  mos MTR$i nfet $triode_w $triode_l $tx [expr {$ty0 + ($triode_n - $i) * 2.0}]
}
if {$triode_n % 2} {error "triode_n must be even"}
for {set i 1} {$i < $triode_n} {incr i} {
  set n [expr {$i + 1}]
  set side [expr {$i % 2 ? "l" : "r"}]
  set dx [expr {$i % 2 ? -0.85 : 0.85}]
  set xa [expr {[T MTR$i $side] + $dx}]
  hw m1 [T MTR$i $side] $xa [T MTR$i y] 0.42
  hw m1 [T MTR$n $side] $xa [T MTR$n y] 0.42
  vw m1 $xa [T MTR$i y] [T MTR$n y]
}

# bring nsrc into the top row
set yt [T MTR1 y]
set x_tr [stub MTR1 r 0.85]
hw m1 $x_tr $x_ns $yt
v1 $x_ns $yt
vw m2 $x_ns $yt $y_sn
set y_nsrc $yt

# tie the last row to vss
set xa [expr {[T MTR$triode_n r] + 0.85}]
hw m1 [T MTR$triode_n r] $xa $ty0 0.42
vw m1 $xa $ty0 3.1

# nhold gates: fill between the rows and a spine down the middle
for {set i 1} {$i < $triode_n} {incr i} {
  set n [expr {$i + 1}]
  rect m1 [T MTR1 lg] [expr {[T MTR$n y] + 0.37}] [T MTR1 rg] [expr {[T MTR$i y] - 0.37}]
}
vw m1 $tx [T MTR$triode_n b] [T MTR1 t] 0.6

# tap below the stack and the switch
set x_ve [expr {$cs_x + $csupp_side / 2.0 + 0.4}]
ptap 18.0 2.8 [expr {$x_ve + 0.4}] 3.4
v1 $x_ve 3.1
v2 $x_ve 3.1

# tap above the stack, tied to the shield by the switch
set y_pt [expr {[T MTR1 y] + 1.4}]
ptap [expr {[T MTR1 l] + 0.3}] $y_pt [expr {[T MTR1 r] - 0.3}] [expr {$y_pt + 0.6}]
set x_pt [expr {[T MTR1 l] + 1.0}]
v1 $x_pt [expr {$y_pt + 0.3}]

# ------------------------------------------------------------------
# sample gate and its inverter, left of C_SUPP

# The switch has its source and drain on li alone, taken sideways to
# contacts well clear of the gate: metal1 columns would double the
# coupling between vsupp and nhold across the gate.
set sp_x 28.0
mos MSPN nfet 0.42 0.5 $sp_x 8.0 viasrc 0 viadrn 0
mos MSPP pfet 0.42 0.5 $sp_x 16.0 viasrc 0 viadrn 0
mos MSIN nfet 1 0.5 22.0 6.0
mos MSIP pfet 2 0.5 22.0 18.0
rect nwell 19.5 13.5 29.8 22.0
ntap 20.2 20.5 29.2 21.1

# join the switch, C_SUPP's top plate and the triode gates
set x_vs0 [expr {[T MSPN l] - 1.6}]
set x_nh [listub MSPN r 1.6]
listub MSPP r 1.6
vw m2 $x_nh 8.0 16.0
set y_nh 12.0
hw m2 $x_nh 33.0 $y_nh
v1 33.0 [expr {[T MTR[expr {$triode_n / 2}] y] - 1.0}]
vw m2 33.0 $y_nh [expr {[T MTR[expr {$triode_n / 2}] y] - 1.0}]
v2 $x_nh $y_nh
v3 $x_nh $y_nh
rect m4 [expr {$x_nh - 0.3}] [expr {$y_nh - 0.3}] [expr {$cs_x - 0.23}] [expr {$y_nh + 0.3}]

# cover the switch and its nhold wiring with C_SUPP's bottom plate,
# leaving a hole for the nhold via stack
set x_sh [expr {$cs_x - $csupp_side / 2.0 - 0.8}]
rect m3 [expr {$x_vs0 - 0.6}] 6.6 $x_sh [expr {$y_nh - 0.9}]
rect m3 [expr {$x_vs0 - 0.6}] [expr {$y_nh + 0.9}] $x_sh 17.6
rect m3 [expr {$x_vs0 - 0.6}] 6.6 [expr {$x_nh - 0.9}] 17.6
rect m3 [expr {$x_nh + 0.9}] 6.6 $x_sh 17.6

# shield col from C_SUPP's top plate along the bottom edge
rect m2 [expr {$sp_x - 0.5}] $y_shield [expr {$cs_x + $csupp_side / 2.0 + 2.0}] 2.6

# take vsupp down the left side, with a vss shield between it and nhold
set x_vs [listub MSPN l -1.6]
listub MSPP l -1.6
vw m2 $x_vs 16.0 $y_vsupp
hw m2 $x_vs [CX vsupp] $y_vsupp
vw m2 $sp_x 17.0 3.1 1.0
v1 $sp_x 3.1
lw m2 $x_pt [expr {$y_pt + 0.3}] $sp_x 17.0

# cover each switch channel with vss metal1
foreach name {MSPN MSPP} {
  set y [T $name y]
  rect m1 [expr {$sp_x - 0.23}] [expr {$y - 0.21}] [expr {$sp_x + 0.23}] [expr {$y + 0.21}]
  rect m1 [expr {$sp_x - 0.18}] [expr {$y - 0.13}] [expr {$sp_x + 0.18}] [expr {$y + 0.13}]
  rect m2 [expr {$sp_x - 0.13}] [expr {$y - 0.18}] [expr {$sp_x + 0.13}] [expr {$y + 0.18}]
  rect via1 [expr {$sp_x - 0.13}] [expr {$y - 0.13}] [expr {$sp_x + 0.13}] [expr {$y + 0.13}]
}

# drive supp below the switch
set yb [T MSIN b]
rect m1 [T MSIN lg] [expr {$yb - 0.115}] [T MSPN rg] [expr {$yb + 0.115}]
rect m1 [T MSPN lg] [expr {$yb - 0.115}] [T MSPN rg] [T MSPN b]
set yt [gate MSIP b]
vw m2 22.0 [gate MSIN t] $yt

# take supp up to its row
set yg [gate MSIP t]
vw m2 22.0 $yg [RY supp]
v2 22.0 [RY supp]
v3 22.0 [RY supp]

# drive suppb above the switch
set x_sb [stub MSIN r 0.8]
stub MSIP r 0.8
vw m2 $x_sb 6.0 18.0
set yt [expr {[T MSPP t] + 0.7}]
rect m1 [T MSPP lg] [T MSPP t] [T MSPP rg] $yt
hw m1 $x_sb $sp_x $yt
v1 $x_sb $yt

# inverter rails
hw m1 [T MSIN l] 20.8 6.0
vw m1 20.8 6.0 3.1
hw m1 [T MSIP l] 20.8 18.0
vw m1 20.8 18.0 20.8

# bring vdd from the mirror across the free band
vw m2 $xdl [expr {$y_tb - 0.3}] 50.5
v1 $xdl [expr {$y_tb - 0.3}]
v2 $xdl 50.5
hw m3 24.0 $xdl 50.5

# vdd row along the top edge from the mirror's top n-tap, where it
# keeps the bolometer lines away from C_SUPP in the unit above
set x_vt [expr {$xdl + 8.0}]
v1 $x_vt [expr {$y_tt + 0.3}]
vw m2 $x_vt [expr {$y_tt + 0.3}] [RY vdd]
v2 $x_vt [RY vdd]
v3 $x_vt [RY vdd]
v2 24.0 50.5
vw m2 24.0 50.5 20.8
v1 24.0 20.8
hw m1 $xdl 39.6 69.0

# run vss down the left edge
vw m2 1.4 91.0 3.1
v1 1.4 91.0
v1 1.4 3.1
hw m1 1.4 18.3 3.1

# ------------------------------------------------------------------
# lines across the cell

foreach name [dict keys $row_y] {row $name}
foreach name [dict keys $col_x] {column $name}
rect m1 0 [expr {$y_rsel - 0.2}] $cell [expr {$y_rsel + 0.2}]

# column lines down from their wires along the bottom edge
v2 [CX col] $y_col
v3 [CX col] $y_col
v4 [CX col] $y_col
v2 [CX vsupp] $y_vsupp
v3 [CX vsupp] $y_vsupp
v4 [CX vsupp] $y_vsupp
v1 [CX vbn] $y_vbn
v2 [CX vbn] $y_vbn
v3 [CX vbn] $y_vbn
v4 [CX vbn] $y_vbn

# supplies: vdd row and column, vss rail to its column and row
v4 [CX vdd] [RY vdd]
set y_vsc 60.0
hw m2 1.4 [CX vss] $y_vsc
v2 [CX vss] $y_vsc
v3 [CX vss] $y_vsc
v4 [CX vss] $y_vsc
v4 [CX vss] [RY vss]

# one bolometer contact in each quadrant on metal5
set bol_pad 3.0
set bol_at {{40.0 97.5} {70.0 97.5} {25.0 46.0} {55.0 46.0}}
proc contact {x y} {
  global bol_pad
  pad m5 $x $y $bol_pad
}
# bol1 and bol2 on metal4 below the vdd row
foreach k {1 2} {
  lassign [lindex $bol_at [expr {$k - 1}]] xp yp
  set yb [lindex $y_bol [expr {$k - 1}]]
  hw m4 [T MINJ$k l] $xp $yb
  v4 $xp $yb
  vw m5 $xp $yb $yp 1.6
  contact $xp $yp
}
# bol3 and bol4 down to the lower quadrants on metal5
foreach k {3 4} dx {1.6 1.6} {
  lassign [lindex $bol_at [expr {$k - 1}]] xp yp
  set yb [lindex $y_bol [expr {$k - 1}]]
  set xv [expr {[T MINJ$k l] + $dx}]
  hw m4 [T MINJ$k l] $xv $yb
  v4 $xv $yb
  vw m5 $xv $yb $yp 1.6
  hw m5 $xv $xp $yp 1.6
  contact $xp $yp
}

# ------------------------------------------------------------------
# ports in the symbol's order, and the inner nets

pin vdd m5 [CX vdd] 50.0 1
pin vss m5 [CX vss] 50.0 2
foreach k {1 2 3 4} {
  lassign [lindex $bol_at [expr {$k - 1}]] xp yp
  pin bol$k m5 $xp $yp [expr {$k + 2}]
}
foreach k {1 2 3 4} {pin sel$k m4 50.0 [RY sel$k] [expr {$k + 6}]}
set index 10
foreach name {vinj vpc vnc vcl} {pin $name m4 50.0 [RY $name] [incr index]}
pin vbn m5 [CX vbn] 50.0 [incr index]
pin vsupp m5 [CX vsupp] 50.0 [incr index]
pin supp m4 50.0 [RY supp] [incr index]
pin vrst m4 50.0 [RY vrst] [incr index]
pin rst m4 50.0 [RY rst] [incr index]
pin rsel m1 50.0 $y_rsel [incr index]
pin col m5 [CX col] 50.0 [incr index]
probe nint m2 $x_hub 41.0
probe nhold m2 31.0 $y_nh
probe ndiode m3 40.0 $y_sel
probe nsrc m1 55.0 $y_nsrc

# name the other inner nets after the schematic, for the coupling count
foreach k {1 2 3 4} {
  probe nd$k m2 [T MINJ$k r] 90.0
  probe selb$k m2 [T MSI${k}N r] 80.0
}
probe idle m2 $x_idle 60.0
probe suppb m2 $x_sb 12.0
probe rselb m2 $x_rb 15.0
probe nfol m2 $x_nfol 30.0
probe nsd m2 [T MSC l] 38.0
probe npci m2 $x_npci [expr {$y4 - 3.0}]
probe npco m2 $x_npco [expr {$y3 - 3.0}]

select top cell
writeall force
quit -noprompt
