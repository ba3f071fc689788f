* ------------------------------------------------------------------------------
* channel.spice
* Biaxel channel, blocks wired together
* ------------------------------------------------------------------------------

.subckt channel VDD VSS VDDD IREF VREF DET CLK RSTN RUN GAIN CDS
+ NINT15 NINT14 NINT13 NINT12 NINT11 NINT10 NINT9 NINT8
+ NINT7 NINT6 NINT5 NINT4 NINT3 NINT2 NINT1 NINT0
+ VOUT ADC_SAMPLE ADC_BASELINE

* ---------------------------------------------------------------- sequencer
XSEQ VDDD VSS CLK RSTN RUN GAIN CDS
+ NINT15 NINT14 NINT13 NINT12 NINT11 NINT10 NINT9 NINT8
+ NINT7 NINT6 NINT5 NINT4 NINT3 NINT2 NINT1 NINT0
+ rst_l az_l clp_l load_l smp_l rd_l gain_l ADC_SAMPLE ADC_BASELINE sequencer

* ---------------------------------------------------------------- level shifters
XLS_RST  VDD VSS VDDD rst_l  rst  rstb  lvlshift
XLS_AZ   VDD VSS VDDD az_l   az   azb   lvlshift
XLS_CLP  VDD VSS VDDD clp_l  clp  clpb  lvlshift
XLS_LOAD VDD VSS VDDD load_l load loadb lvlshift
XLS_SMP  VDD VSS VDDD smp_l  smp  smpb  lvlshift
XLS_GAIN VDD VSS VDDD gain_l gsel gselb lvlshift
XLS_RD   VDD VSS VDDD rd_l   rd   rdb   lvlshift

* ---------------------------------------------------------------- analog blocks
* bias
XBIAS    VSS IREF bgate bias_master
XBOTA    VSS IREF bgate ib_ota bias_output
* The follower takes 20 uA, so that it recharges SHO at 10 uA after the read
* leg closes.
XBSF1    VSS IREF bgate ib_sf  bias_output
XBSF2    VSS IREF bgate ib_sf  bias_output
XBBUF    VSS IREF bgate ib_buf bias_output

* VREFA is its own port of the core so that a bench can break the loop there.
XCORE VDD VSS VREF VREF DET ib_ota ib_sf rst rstb az azb clp clpb load loadb
+ smp smpb gsel gselb sho out inm hold ctia_core

* read leg and buffer
XLEG VDD VSS sho held rd rdb read_leg
XBUF VDD VSS ib_buf held VOUT VOUT buffer_ota

* ---------------------------------------------------------------- estimated wire loads
CW_SHO  sho  VSS 30f
CW_VOUT VOUT VSS 60f

.ends channel
