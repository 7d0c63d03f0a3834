# Short waveforms written for the VCD reader's cases, as the text of each file.
# The logic tests write them under build/tests before reading them.

set rtl_waves [dict create]
dict set rtl_waves rtl_garbled/backwards.vcd {$timescale 1 ns $end
$var wire 1 ! clk_d $end
$enddefinitions $end
#20
1!
#10
0!
}
dict set rtl_waves rtl_garbled/bad_time.vcd {$timescale 1 ns $end
$var wire 1 ! clk_d $end
$enddefinitions $end
$dumpvars
0!
$end
#1O
1!
}
dict set rtl_waves rtl_garbled/no_definitions_end.vcd {$timescale 1 ns $end
$var wire 1 ! clk_d $end
}
dict set rtl_waves rtl_garbled/unknown_id.vcd {$timescale 1 ns $end
$var wire 1 ! clk_d $end
$enddefinitions $end
$dumpvars
0!
$end
#10
1?
}
dict set rtl_waves rtl_protocol_first/protocol.vcd {$timescale 1 ns $end
$var wire 1 ! smp1_d $end
$var wire 1 " smp2_d $end
$var wire 1 # swap_d $end
$var wire 1 $ cmp_en_d $end
$var wire 1 % det_en_d $end
$var wire 1 & det_null_d $end
$var wire 1 ' done_d $end
$var wire 1 ( lo_n_d $end
$var wire 1 ) rst_n_d $end
$var wire 1 * det_set_d $end
$enddefinitions $end
$dumpvars
0!
0"
0#
0$
0%
0&
0'
1(
1)
0*
$end
#10
1!
1"
#12
0!
0"
#30
1'
1%
#32
0%
#40
0)
#41
1!
1"
#42
0!
0"
}
dict set rtl_waves rtl_protocol_last/protocol.vcd {$timescale 1 ns $end
$var wire 1 ! smp1_d $end
$var wire 1 " smp2_d $end
$var wire 1 # swap_d $end
$var wire 1 $ cmp_en_d $end
$var wire 1 % det_en_d $end
$var wire 1 & det_null_d $end
$var wire 1 ' done_d $end
$var wire 1 ( lo_n_d $end
$var wire 1 ) rst_n_d $end
$var wire 1 * det_set_d $end
$enddefinitions $end
$dumpvars
0!
0"
0#
0$
0%
0&
0'
1(
1)
0*
$end
#10
1'
1%
#12
0%
#20
0'
#30
1!
1"
#32
0!
0"
#40
0)
#41
1'
1%
}
dict set rtl_waves rtl_protocol_set/protocol.vcd {$timescale 1 ns $end
$var wire 1 ! smp1_d $end
$var wire 1 " smp2_d $end
$var wire 1 # swap_d $end
$var wire 1 $ cmp_en_d $end
$var wire 1 % det_en_d $end
$var wire 1 & det_null_d $end
$var wire 1 ' done_d $end
$var wire 1 ( lo_n_d $end
$var wire 1 ) rst_n_d $end
$var wire 1 * det_set_d $end
$enddefinitions $end
$dumpvars
0!
0"
0#
0$
1%
0&
0'
1(
1)
0*
$end
#5
1*
#10
1!
#12
0!
#20
0*
#25
0%
1*
#27
0*
}
dict set rtl_waves rtl_search/search.vcd {$date search of four clocks $end
$timescale 1 ps $end
$var wire 1 ! clk_d $end
$var wire 1 " rst_n_d $end
$var wire 1 # done_d $end
$var wire 1 $ code0_d $end
$var wire 1 % code1_d $end
$var wire 1 & code2_d $end
$var wire 1 ' code3_d $end
$var wire 1 ( code4_d $end
$var wire 1 ) det_en_d $end
$enddefinitions $end
$dumpvars
0!
0"
0#
0$
0%
0&
0'
1(
0)
$end
#10000
1"
#12500
1!
#12600
1)
#25000
0!
#37500
1!
#50000
0!
#62500
1!
#75000
0!
#87500
1!
#87600
1$
1#
0)
#100000
0!
#112500
1!
#125000
0!
}
dict set rtl_waves rtl_unknown/unknown.vcd {$timescale 1 ns $end
$var wire 1 ! code0_d $end
$var wire 1 " code1_d $end
$var wire 1 # code2_d $end
$enddefinitions $end
$dumpvars
1!
0"
0#
$end
#50
x#
#60
0#
#70
1"
}
