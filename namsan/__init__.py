"""namsan-tick: ngspice harness, measurements and loop model shared by the command benches."""
