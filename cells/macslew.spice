.subckt macslew VDD VSS INP INN OUT EN IBIAS
XBIAS VDD VSS IBIN VBN VCN VBP VCP macslew_bias
XIN VDD VSS INP INN VBN VCN VBP VCP PA NA PG NG macslew_input
XAB VDD VSS ENI VBN VBP VFP VFN PA NA PG NG OUT macslew_classab
XCOMP VSS OUT PG NG macslew_comp
XPD VDD VSS EN ENI IBIAS IBIN VBN VCN VBP VCP VFP VFN PG NG NA macslew_pd

* estimated wire loads
CWPG PG VSS 30f
CWNG NG VSS 30f
CWPA PA VSS 20f
CWNA NA VSS 20f
CWOUT OUT VSS 50f
CWVBN VBN VSS 40f
CWVCN VCN VSS 20f
CWVBP VBP VSS 40f
CWVCP VCP VSS 20f
CWVFP VFP VSS 15f
CWVFN VFN VSS 15f
.ends macslew
