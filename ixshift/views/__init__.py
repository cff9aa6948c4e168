"""Views of a cell beyond its CDL and GDS: LEF (and later Verilog, Liberty, datasheets)."""
