set clk_period 10.0
set ser_period 5.0
set word_period 5.0
set io_share 0.3

# clk_ser is phase-locked to clk at twice its rate, so paths between the two are timed
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name clk_ser -period $ser_period [get_ports clk_ser]

# des4 word clocks, one for each des4
set word_clocks {}
for {set lane 0} {$lane < 8} {incr lane} {
  foreach side {r f} {
    create_clock -name ck4${side}$lane -period $word_period [get_ports "ck4${side}\[$lane\]"]
    lappend word_clocks ck4${side}$lane
  }
}

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The word clocks reach clk_ser only through the read FIFOs. A FIFO word is bounded to one
# clk_ser period and the Gray pointers to half of one, so that at most one pointer bit is in
# flight at the synchroniser. The overflow flags reach clk through two-register synchronisers.
foreach word_clock $word_clocks {
  set_max_delay -ignore_clock_latency $ser_period -from [get_clocks $word_clock] -to [get_clocks clk_ser]
  set_max_delay -ignore_clock_latency $ser_period -from [get_clocks clk_ser] -to [get_clocks $word_clock]
  set_false_path -hold -from [get_clocks $word_clock] -to [get_clocks clk_ser]
  set_false_path -hold -from [get_clocks clk_ser] -to [get_clocks $word_clock]
  set_false_path -from [get_clocks $word_clock] -to [get_clocks clk]
  set_false_path -from [get_clocks clk] -to [get_clocks $word_clock]
  foreach other $word_clocks {
    if {$other ne $word_clock} {
      set_false_path -from [get_clocks $word_clock] -to [get_clocks $other]
    }
  }
}
set_max_delay -ignore_clock_latency [expr {$ser_period / 2}] -to [get_pins {*gray_r1*/D *gray_w1*/D}]

# reset is asynchronous and released through synchronisers
set_input_delay 0 -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# inputs and outputs
set clk_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*] cmp_pu cmp_pd}]
set clk_outputs [get_ports {prdata[*] pready pslverr dq_code[*] dqs_code[*] en_ref en_cal zq_pre cmp_clk
  cnt_pu[*] cnt_pd[*] trained fault}]
set ser_outputs [get_ports {ser_d[*] cmd_write oe cmd_read gate_d[*] odt en_rx pu_sel[*] pd_sel[*]}]

# The SoC balances its clock trees with the byte's at their leaves, so port delays count from a
# leaf register of each tree rather than from the clock port.
set clk_leaf [get_pins {u_seq.trained*/CLK}]
set ser_leaf [get_pins {u_gate.command*/CLK}]
set_input_delay [expr {$io_share * $clk_period}] -clock clk -reference_pin $clk_leaf $clk_inputs
set_output_delay [expr {$io_share * $clk_period}] -clock clk -reference_pin $clk_leaf $clk_outputs
set_output_delay [expr {$io_share * $ser_period}] -clock clk_ser -reference_pin $ser_leaf $ser_outputs
foreach word_clock $word_clocks {
  regexp {ck4(r|f)(\d)} $word_clock - side lane
  set bits [lmap bit {0 1 2 3} {string cat q$side "\[" [expr {4 * $lane + $bit}] "\]"}]
  set_input_delay [expr {$io_share * $word_period}] -clock $word_clock [get_ports $bits]
}

# APB holds paddr through the setup and access phases, and a write's pslverr, decoded from
# paddr, is taken at the end of access; prdata and a read's pslverr leave from registers
set_multicycle_path -setup 2 -from [get_ports {paddr[*]}] -to [get_ports {pslverr}]
set_multicycle_path -hold 1 -from [get_ports {paddr[*]}] -to [get_ports {pslverr}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]
