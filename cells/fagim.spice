* Fagim: the whole mixer
.subckt fagim VDD VSS RFP RFN LOP_IN LON_IN IFP IFN IREF EN
xrfin RFP RFN GP GN VGCM VSS rf_input
xcore VDD VSS GP GN LOP LON IFP IFN VBP PCM VOCM VBB mixer_core
xcmfb VDD VSS VOCM VOCMREF VBN PCM EN cmfb
xloin LOP_IN LON_IN LPG LNG VLOCM VSS lo_input
xlobuf VDD VSS LPG LNG VBN LOP LON EN ENB lo_buffer
xbias VDD VSS IREF VGCM VLOCM VBN VBP VOCMREF VBB EN ENB bias_gen
xen VDD VSS EN ENB IFP IFN enable

* Wire loads between the blocks, estimated
* LO lines to the quad gates, ~150 um of Metal2 each
CWLOP LOP VSS 25f
CWLON LON VSS 25f
* transconductor gates, ~50 um each
CWGP GP VSS 8f
CWGN GN VSS 8f
* LO pair gates, ~30 um each
CWLPG LPG VSS 5f
CWLNG LNG VSS 5f
* bias lines, ~200 um each
CWVGCM VGCM VSS 30f
CWVLOCM VLOCM VSS 30f
CWVBP VBP VSS 30f
CWVBN VBN VSS 30f
CWVREF VOCMREF VSS 30f
CWVBB VBB VSS 30f
* CMFB lines
CWPCM PCM VSS 20f
CWVOCM VOCM VSS 20f
* EN and ENB to the switches in four blocks, ~300 um each
CWEN EN VSS 40f
CWENB ENB VSS 40f
.ends fagim
