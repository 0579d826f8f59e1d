* two units of one column of the drawn 2 x 2 tile

* Column 0 holds the victim (row 0) and its neighbour (row 1). The tile's row
* lines also run the units of column 1, which are left unbiased (bolometer
* terminals held at vinj, vbn at ground), so the row's reset level carries
* column 0's unit alone and the searches read it as in the column bench.
xtile vdd 0
+ victim_bol1 victim_bol2 victim_bol3 victim_bol4 idle_bol1 idle_bol2 idle_bol3 idle_bol4
+ neighbour_bol1 neighbour_bol2 neighbour_bol3 neighbour_bol4 idle_bol5 idle_bol6 idle_bol7 idle_bol8
+ victim_sel1 victim_sel2 victim_sel3 victim_sel4 vinj vpc vnc vcl victim_supp victim_vrst victim_rst victim_rsel
+ neighbour_sel1 neighbour_sel2 neighbour_sel3 neighbour_sel4 vinj vpc vnc vcl neighbour_supp neighbour_vrst
+ neighbour_rst neighbour_rsel
+ vbn vsupp col idle_vbn idle_vsupp idle_col readout_tile

* column 1 unbiased: its bolometer terminals at vinj, so its injection
* devices carry nothing, its sinks off, its column line on a resistive load
ridle_bol1 idle_bol1 vinj 10meg
ridle_bol2 idle_bol2 vinj 10meg
ridle_bol3 idle_bol3 vinj 10meg
ridle_bol4 idle_bol4 vinj 10meg
ridle_bol5 idle_bol5 vinj 10meg
ridle_bol6 idle_bol6 vinj 10meg
ridle_bol7 idle_bol7 vinj 10meg
ridle_bol8 idle_bol8 vinj 10meg
ridle_vbn idle_vbn 0 1k
ridle_vsupp idle_vsupp 0 20k
ridle_col idle_col 0 10meg
cidle_col idle_col 0 2p

* the neighbour's integration node, for its lowest level
bneighbour_nint neighbour_nint 0 v = v(xtile.x10_nint)
