* ------------------------------------------------------------------------------
* quad.spice
* Four Biaxel channels sharing one buffer
* ------------------------------------------------------------------------------

.subckt quad VDD VSS VDDD IREF VREF DET0 DET1 DET2 DET3 CLK RSTN RUN GAIN CDS
+ NINT15 NINT14 NINT13 NINT12 NINT11 NINT10 NINT9 NINT8
+ NINT7 NINT6 NINT5 NINT4 NINT3 NINT2 NINT1 NINT0
+ VOUT ADC_SAMPLE ADC_CHANNEL1 ADC_CHANNEL0 ADC_BASELINE

* ---------------------------------------------------------------- sequencer
XSEQ VDDD VSS CLK RSTN RUN GAIN CDS
+ NINT15 NINT14 NINT13 NINT12 NINT11 NINT10 NINT9 NINT8
+ NINT7 NINT6 NINT5 NINT4 NINT3 NINT2 NINT1 NINT0
+ rst_l az_l clp_l load_l smp_l rd0_l rd1_l rd2_l rd3_l gain_l
+ ADC_SAMPLE ADC_CHANNEL1 ADC_CHANNEL0 ADC_BASELINE sequencer_quad

* ---------------------------------------------------------------- shared strobes
XLS_RST  VDD VSS VDDD rst_l  rst  rstb  lvlshift
XLS_AZ   VDD VSS VDDD az_l   az   azb   lvlshift
XLS_CLP  VDD VSS VDDD clp_l  clp  clpb  lvlshift
XLS_LOAD VDD VSS VDDD load_l load loadb lvlshift
XLS_SMP  VDD VSS VDDD smp_l  smp  smpb  lvlshift
XLS_GAIN VDD VSS VDDD gain_l gsel gselb lvlshift

* ---------------------------------------------------------------- bias
XBIAS    VSS IREF bgate bias_master
XBOTA0   VSS IREF bgate ib_ota0 bias_output
XBOTA1   VSS IREF bgate ib_ota1 bias_output
XBOTA2   VSS IREF bgate ib_ota2 bias_output
XBOTA3   VSS IREF bgate ib_ota3 bias_output
* Each follower takes 20 uA, as in the channel.
XBSF0A   VSS IREF bgate ib_sf0  bias_output
XBSF0B   VSS IREF bgate ib_sf0  bias_output
XBSF1A   VSS IREF bgate ib_sf1  bias_output
XBSF1B   VSS IREF bgate ib_sf1  bias_output
XBSF2A   VSS IREF bgate ib_sf2  bias_output
XBSF2B   VSS IREF bgate ib_sf2  bias_output
XBSF3A   VSS IREF bgate ib_sf3  bias_output
XBSF3B   VSS IREF bgate ib_sf3  bias_output
XBBUF    VSS IREF bgate ib_buf  bias_output

* ---------------------------------------------------------------- cores
XCORE0 VDD VSS VREF VREF DET0 ib_ota0 ib_sf0 rst rstb az azb clp clpb load loadb
+ smp smpb gsel gselb sho0 out0 inm0 hold0 ctia_core
XCORE1 VDD VSS VREF VREF DET1 ib_ota1 ib_sf1 rst rstb az azb clp clpb load loadb
+ smp smpb gsel gselb sho1 out1 inm1 hold1 ctia_core
XCORE2 VDD VSS VREF VREF DET2 ib_ota2 ib_sf2 rst rstb az azb clp clpb load loadb
+ smp smpb gsel gselb sho2 out2 inm2 hold2 ctia_core
XCORE3 VDD VSS VREF VREF DET3 ib_ota3 ib_sf3 rst rstb az azb clp clpb load loadb
+ smp smpb gsel gselb sho3 out3 inm3 hold3 ctia_core

* ---------------------------------------------------------------- multiplexer and buffer
XMUX VDD VSS VDDD sho0 sho1 sho2 sho3 held rd0_l rd1_l rd2_l rd3_l mux
XBUF VDD VSS ib_buf held VOUT VOUT buffer_ota

* ---------------------------------------------------------------- estimated wire loads
* The shared strobes run past all four cores, about 300 um of Metal2 each.
CW_RST   rst   VSS 30f
CW_RSTB  rstb  VSS 30f
CW_AZ    az    VSS 30f
CW_AZB   azb   VSS 30f
CW_CLP   clp   VSS 30f
CW_CLPB  clpb  VSS 30f
CW_LOAD  load  VSS 30f
CW_LOADB loadb VSS 30f
CW_SMP   smp   VSS 30f
CW_SMPB  smpb  VSS 30f
CW_GSEL  gsel  VSS 30f
CW_GSELB gselb VSS 30f
CW_SHO0  sho0  VSS 30f
CW_SHO1  sho1  VSS 30f
CW_SHO2  sho2  VSS 30f
CW_SHO3  sho3  VSS 30f
CW_VOUT  VOUT  VSS 60f

.ends quad
