# cml2cmos: overlapping pins in the schematic

After the bias network was redrawn, two power-down clamps were placed on the grid points of the first inverter chain. Their labels landed on the same points as the chain's labels, xschem joined the nets and exited with status 10, and the old netlist stayed in place. The clamps were moved clear of the chain, and every label position is now checked for a second net name before the schematic is written.
