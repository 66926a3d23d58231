# vco_core: varactor finger count squared by the symbol

The kit's cap_var_lvt symbol writes both VM=@VM and m=@VM on the instance. The model scales its charge and resistance by vm, and ngspice multiplies the instance by m as well, so the device has VM squared fingers. The first netlist asked for 25 fingers with VM = 25 and got 625. The schematic now uses VM = 5 for 25 fingers, with a note beside the devices.
