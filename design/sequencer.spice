* ------------------------------------------------------------------------------
* sequencer.spice
* Sequencer co-simulation view with output buffers
* ------------------------------------------------------------------------------

* The Verilated RTL is the d_cosim model sequencer_model, which the deck defines
* with the path of build/sequencer_cosim.so. The wrapper takes its one input
* vector and its one output vector most significant bit first.

.subckt sequencer VDDD VSS CLK RSTN RUN GAIN CDS
+ NINT15 NINT14 NINT13 NINT12 NINT11 NINT10 NINT9 NINT8
+ NINT7 NINT6 NINT5 NINT4 NINT3 NINT2 NINT1 NINT0
+ RST AZ CLP LOAD SMP RD GS ADC_SAMPLE ADC_BASELINE

* ---------------------------------------------------------------- input bridges
ABRIDGE_IN [CDS NINT15 NINT14 NINT13 NINT12 NINT11 NINT10 NINT9 NINT8
+ NINT7 NINT6 NINT5 NINT4 NINT3 NINT2 NINT1 NINT0 GAIN RUN RSTN CLK]
+ [d_cds d_n15 d_n14 d_n13 d_n12 d_n11 d_n10 d_n9 d_n8
+ d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_gain d_run d_rstn d_clk] seq_in
.model seq_in adc_bridge in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=10p fall_delay=10p

* ---------------------------------------------------------------- logic
ASEQ [d_cds d_n15 d_n14 d_n13 d_n12 d_n11 d_n10 d_n9 d_n8
+ d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_gain d_run d_rstn d_clk]
+ [d_base d_adc d_gs d_rd d_smp d_load d_clp d_az d_rst] sequencer_model

* ---------------------------------------------------------------- output bridges
* The bridge stands for the last flip-flop stage of the logic. Its edges are
* set to those of a small kit cell, because the default is 1 ns.
ABRIDGE_OUT [d_base d_adc d_gs d_rd d_smp d_load d_clp d_az d_rst]
+ [q_base q_adc q_gs q_rd q_smp q_load q_clp q_az q_rst] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddd} t_rise=50p t_fall=50p

* ---------------------------------------------------------------- kit buffers at VDDD
XBUF_RST  RST          q_rst  VDDD VSS sg13g2_buf_2
XBUF_AZ   AZ           q_az   VDDD VSS sg13g2_buf_2
XBUF_CLP  CLP          q_clp  VDDD VSS sg13g2_buf_2
XBUF_LOAD LOAD         q_load VDDD VSS sg13g2_buf_2
XBUF_SMP  SMP          q_smp  VDDD VSS sg13g2_buf_2
XBUF_RD   RD           q_rd   VDDD VSS sg13g2_buf_2
XBUF_GS   GS           q_gs   VDDD VSS sg13g2_buf_2
XBUF_ADC  ADC_SAMPLE   q_adc  VDDD VSS sg13g2_buf_4
XBUF_BASE ADC_BASELINE q_base VDDD VSS sg13g2_buf_2

.ends sequencer
