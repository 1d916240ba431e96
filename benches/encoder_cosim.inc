* encoder RTL in Icarus through d_cosim
.model clare_encoder_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/clare_encoder.vvp"]
.model clare_to_logic adc_bridge in_low={vdd_d/2} in_high={vdd_d/2}
.model clare_from_logic dac_bridge out_low=0 out_high={vdd_d}

* inputs in module port order, t[6:0] from comparator 7 down to comparator 1
abridge_in [clk rst_n capture test_en d7 d6 d5 d4 d3 d2 d1] [clk_d rst_n_d capture_d test_en_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d] clare_to_logic
aencoder [clk_d rst_n_d capture_d test_en_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d] [code2_d code1_d code0_d tdo_d] clare_encoder_cosim
abridge_out [code2_d code1_d code0_d tdo_d] [code2 code1 code0 tdo] clare_from_logic

* the routed encoder's input pins and wires on the decisions
.include encoder_pins.inc
