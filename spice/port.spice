.subckt port a b vss

* series spiral, centre tap left open
* the kit model has no corner or temperature terms, so its loss and inductance are typical everywhere
xspiral a b open vss sky130_fd_pr__ind_03_90

.ends port
