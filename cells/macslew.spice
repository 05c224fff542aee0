.subckt macslew VDD VSS INP INN OUT EN IBIAS
XBIAS VDD VSS IBIN VBN VCN VBP VCP VBN2 VBP2 PRE macslew_bias
XIN VDD VSS INP INN VBN VCN VBP VCP PA NA PG NG macslew_input
XAB VDD VSS ENI VBN2 VBP2 VFP VFN PA NA PG NG OUT macslew_classab
XCOMP VSS OUT PG NG macslew_comp
XPD VDD VSS EN ENI ENB IBIAS IBIN PRE VBN VCN VBP VCP VBN2 VBP2 VFP VFN PG NG NA BN BP macslew_pd
XBST VDD VSS ENB INP INN VBN2 VBP2 PG NG BN BP macslew_boost

* wires between the blocks, from the extraction of the first drawn assembly's
* straps alone; coupling to VDD and VSS is counted to ground, coupling under 1 fF is left out
CWOUT OUT VSS 3.8f $ met3 strap from the class-ab to the capacitor plates
CWPG PG VSS 11.4f $ channel track and drops, 9.1 fF to substrate and 2.3 fF to vss
CWNG NG VSS 9.4f $ channel track and drops, 7.4 fF to substrate and 2.0 fF to the rails
CWPA PA VSS 1.2f $ short strap across the input to class-ab channel
CWNA NA VSS 1.7f $ short strap across the input to class-ab channel
CWVBN VBN VSS 2.9f $ channel track to the input, class-ab and power-down blocks
CWVCN VCN VSS 1.7f $ channel track to the input and power-down blocks
CWVBP VBP VSS 4.4f $ channel track, 3.8 fF to substrate and 0.6 fF to vss
CWVCP VCP VSS 3.0f $ channel track, 1.8 fF to substrate and 1.2 fF to vdd
CWVFP VFP VSS 0.5f $ channel track from the class-ab to the power-down clamp
CWVFN VFN VSS 0.6f $ channel track from the class-ab to the power-down clamp
CWENI ENI VSS 0.9f $ channel track from the power-down to the class-ab switches
CWIBIN IBIN VSS 3.2f $ bias to power-down strap, 2.7 fF to substrate and 0.5 fF to vdd
CWINP INP VSS 0.2f $ input lead on met4
CWINN INN VSS 0.2f $ input lead on met4
CWEN EN VSS 0.5f $ enable lead on met3
CWIBIAS IBIAS VSS 0.5f $ bias input lead on met3
CXPGNG PG NG 4.9f $ neighbouring channel tracks with one track between them
CXPGNA PG NA 3.9f $ crossing in the input to class-ab channel
CXPGPA PG PA 1.1f $ crossing in the input to class-ab channel
CXNGNA NG NA 5.5f $ neighbouring channel tracks
CXNGVFN NG VFN 2.1f $ neighbouring channel tracks
CXVBNVCN VBN VCN 6.1f $ neighbouring channel tracks
CXVBNVBP VBN VBP 5.7f $ neighbouring channel tracks
CXVBNIBIN VBN IBIN 1.0f $ drops beside each other at the bias block
CXVCNVCP VCN VCP 4.9f $ neighbouring channel tracks
CXVCNVBP VCN VBP 1.5f $ drops beside each other at the input block
CXVCPIBIN VCP IBIN 2.3f $ drops beside each other at the bias block
CXVFPVFN VFP VFN 2.7f $ neighbouring channel tracks

* estimated loads of the second version's own nets until it is drawn, each
* taken as a channel track of the first assembly's length
CWBPG PG VSS 6f $ strap from the boost to the output gates
CWBNG NG VSS 6f $ strap from the boost to the output gates
CWBINP INP VSS 3f $ input leads to the boost's sense pairs
CWBINN INN VSS 3f $ input leads to the boost's sense pairs
CWVBN2 VBN2 VSS 4f $ channel track to the class-ab, boost and power-down blocks
CWVBP2 VBP2 VSS 4f $ channel track to the class-ab, boost and power-down blocks
CWPRE PRE VSS 2f $ power-down to bias strap
CWENB ENB VSS 2f $ power-down to boost strap
CWBN BN VSS 2f $ boost mirror line to its power-down clamp
CWBP BP VSS 2f $ boost mirror line to its power-down clamp
.ends macslew
