* No subcircuit
