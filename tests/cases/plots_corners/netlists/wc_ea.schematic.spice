* stands in for a schematic netlist; only its name is read
