* ---------------------------------------------------------------------------
* synthetic_cells.spice: empty leaf netlist for synthetic trim tests
* ---------------------------------------------------------------------------
