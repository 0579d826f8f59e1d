* two readout units of one column

* victim and neighbour, one row slot apart
xvictim vdd 0 victim_bol1 victim_bol2 victim_bol3 victim_bol4 victim_sel1 victim_sel2 victim_sel3 victim_sel4
+ vinj vpc vnc vcl vbn vsupp victim_supp victim_vrst victim_rst victim_rsel col readout_unit
xneighbour vdd 0 neighbour_bol1 neighbour_bol2 neighbour_bol3 neighbour_bol4 neighbour_sel1 neighbour_sel2
+ neighbour_sel3 neighbour_sel4 vinj vpc vnc vcl vbn vsupp neighbour_supp neighbour_vrst neighbour_rst neighbour_rsel col
+ readout_unit

* the neighbour's integration node, for its lowest level
bneighbour_nint neighbour_nint 0 v = v(xneighbour.nint)
