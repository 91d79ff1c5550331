# HOOT logic constraints

# Ring taps, 20 ns against the fastest ring (32.34 MHz, fast state at ss_hot)
create_clock -name r1 -period 20 [get_ports r1]
create_clock -name r2 -period 20 [get_ports r2]

# Sample clock and buffered input, both 2 MHz
create_clock -name ck_b -period 500 [get_ports ck_b]
create_clock -name tin_b -period 500 [get_ports tin_b]

# Tester shift clock, up to 25 MHz
create_clock -name sclk -period 40 [get_ports sclk]

# Derate every delay by 5% either way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tin2 is launched by the r1 edge at the tap, so its delays are the propagator's
# clock-to-tin2 delays from the transistor runs (0.6886 ns at ss_hot, 0.3309 ns
# at ff_hot). The hold check then covers the launching edge against the r1 tree.
set_input_delay -clock r1 -max 0.69 [get_ports tin2]
set_input_delay -clock r1 -min 0.33 [get_ports tin2]

# Holding registers cross to ck_b unsynchronised, static from 170 ns after tin_b rises until ck_b falls
set_max_delay 20 -ignore_clock_latency -from [get_clocks {r1 r2}] -to [get_clocks ck_b]
set_false_path -hold -from [get_clocks {r1 r2}] -to [get_clocks ck_b]

# Tester phase code crosses to the rings through synchronisers and changes one bit a step
set_max_delay 10 -ignore_clock_latency -from [get_clocks ck_b] -to [get_clocks {r1 r2}]
set_false_path -hold -from [get_clocks ck_b] -to [get_clocks {r1 r2}]

# Period toggle crosses to r2 through a synchroniser whose delay cancels between periods
set_max_delay 5 -ignore_clock_latency -from [get_clocks tin_b] -to [get_clocks r2]
set_false_path -hold -from [get_clocks tin_b] -to [get_clocks r2]

# Done marker crosses to sclk through a synchroniser, and the counts are static 200 ns before sclk starts
set_max_delay 20 -ignore_clock_latency -from [get_clocks {r1 r2 ck_b}] -to [get_clocks sclk]
set_false_path -hold -from [get_clocks {r1 r2 ck_b}] -to [get_clocks sclk]

# rst_n releases every register within one ring period, because it also starts the rings
set_max_delay 20 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# test is asynchronous and enters through a synchroniser or the tester flag
set_max_delay 20 -from [get_ports test]
set_false_path -hold -from [get_ports test]

# coef and hold_long are static while the logic reads them
set_false_path -from [get_ports {coef[*] hold_long}]

# Outputs loaded on the fall of ck_b are read on its next rise
set_output_delay -clock ck_b -max 100 [get_ports {d1[*] d2[*] db1[*] code[*] valid ovr}]
set_output_delay -clock ck_b -min 0 [get_ports {d1[*] d2[*] db1[*] code[*] valid ovr}]

# The ring drivers take the force states asynchronously, within one ring period
set_max_delay 20 -to [get_ports {force1 force2}]

# The tester reads each sdo bit on the sclk fall after the rise that shifts it
set_output_delay -clock sclk -clock_fall -max 5 [get_ports sdo]
set_output_delay -clock sclk -clock_fall -min 0 [get_ports sdo]

# Drive and load at the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
