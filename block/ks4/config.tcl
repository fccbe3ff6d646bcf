set design ks4
set netlist block/ks4/ks4.v
set utilisation 50
set aspect_ratio 1.0
set core_space 2.0
set place_density 0.7
set fill_cells FILL1
# latency from every input to done, at 100 ps input ramps and 5 fF on every output
set completion done
set input_slew 0.1
set output_load 0.005
