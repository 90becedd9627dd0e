# Sequencer constraints

source /opt/signoff/sdc.tcl

set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]

# Derate every corner by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Model the drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n start test_en}]
# The comparator's output inverter is about the size of sg13g2_inv_1
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports dec]
# Every output drives the first inverter of a switch driver (about 2 fF) over up to
# 100 um of wire (0.17 fF/um), which the channel benches feed through 1 kohm.
set_load 0.020 [all_outputs]

# Count port delays from the registers' mean clock arrival
set outside [at_mean_arrival clk]

# Bound the asynchronous inputs
# rst_n, start and test_en are synchronised inside, so 1 ns only keeps the wire to the
# first stage short.
set asynchronous [get_ports {rst_n start test_en}]
set_input_delay {*}$outside -max 1.0 $asynchronous
set_input_delay {*}$outside -min 0.0 $asynchronous

# Budget the strobe and the decision
# cmp leaves its flop and port buffer about 0.45 ns after the mean clock arrival at
# slow, so it is given 0.5 ns, which its output delay holds it to. The comparator then
# takes up to 3 ns (its comparator_decision limit), and dec goes straight into the next
# bit's share registers at the following edge, so dec's input delay is the sum and the
# logic keeps 1.5 ns. With a 4 ns decision the 0.5 ns left was less than the six gates
# from dec to the parity, share and decision registers at slow. dec moves only after a
# strobe, so a minimum of 0 is earlier than it can change.
set cmp_budget 0.5
set decision 3.0
set_output_delay {*}$outside -max [expr {$clk_period - $cmp_budget}] [get_ports cmp]
set_input_delay {*}$outside -max [expr {$cmp_budget + $decision}] [get_ports dec]
set_input_delay {*}$outside -min 0.0 [get_ports dec]

# Budget the switch phases and the code
# Each phase must reach its switch driver within 1 ns, a fifth of the tick, because the
# channel benches switch every phase at the clock edge and rely on one-tick gaps.
set phase_budget 1.0
set phases {}
foreach port [all_outputs] {
  if {[get_name $port] ne "cmp"} { lappend phases $port }
}
set_output_delay {*}$outside -max [expr {$clk_period - $phase_budget}] $phases
set_output_delay {*}$outside -min 0.0 [all_outputs]
