* stands in for an extracted netlist; only its name is read
