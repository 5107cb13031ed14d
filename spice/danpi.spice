* danpi converter

.include danpi_modulator.spice

.subckt danpi INP INN clk rst_n length code0 code1 code2 code3 code4 code5 code6 code7 code8
+ code9 valid VDDA VSSA VDDD VSSD params: vlogic=1.2

* modulator
xmod INP INN clk d db rst_int first VDDA VSSA danpi_modulator

* decimator input ports
* Each port drives one input buffer, so it is loaded by the A pin of
* sg13g2_buf_1 (2.26 fF in the typical Liberty).
cinclk clk VSSD 2.26f
cinrst rst_n VSSD 2.26f
cinlength length VSSD 2.26f
cind d VSSD 2.26f

* decimator, synthesised netlist in Icarus
ain [clk rst_n length d] [clk_l rst_n_l length_l d_l] to_logic
adec [clk_l rst_n_l length_l d_l]
+ [rst_int_l first_l code9_l code8_l code7_l code6_l code5_l code4_l code3_l code2_l code1_l
+ code0_l valid_l] decimator
aout [rst_int_l first_l] [rst_int_b first_b] from_logic
acode [code0_l code1_l code2_l code3_l code4_l code5_l code6_l code7_l code8_l code9_l valid_l]
+ [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid] from_logic

* drivers of the clock generator inputs
xdrst rst_int rst_int_b VDDD VSSD sg13g2_buf_1
xdfirst first first_b VDDD VSSD sg13g2_buf_1

* The ports map by position, with each vector's most significant bit first. The
* delay stands for the flip-flops' clock-to-output time.
.model decimator d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/danpi_decimator.vvp"] delay=0.3n
.model to_logic adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=0.2n t_fall=0.2n

.ends danpi
