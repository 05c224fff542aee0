* the six blocks as the model's block simulations wire them, kept apart from
* the top cell so that a slip in the top cell's wiring shows only in the whole run
.subckt model_blocks vdd vss inp inn out en ibias
XPD vdd vss en eni enb ibias ibin pre vbn vcn vbp vcp vbn2 vbp2 vfp vfn pg ng na bn bp macslew_pd
XBIAS vdd vss ibin vbn vcn vbp vcp vbn2 vbp2 pre macslew_bias
XIN vdd vss inp inn vbn vcn vbp vcp pa na pg ng macslew_input
XAB vdd vss eni vbn2 vbp2 vfp vfn pa na pg ng out macslew_classab
XCOMP vss out pg ng macslew_comp
XBST vdd vss enb inp inn vbn2 vbp2 pg ng bn bp macslew_boost
.ends model_blocks

* the same without the slew boost, for the tails' own slew rates
.subckt model_base vdd vss inp inn out en ibias
XPD vdd vss en eni enb ibias ibin pre vbn vcn vbp vcp vbn2 vbp2 vfp vfn pg ng na bn bp macslew_pd
XBIAS vdd vss ibin vbn vcn vbp vcp vbn2 vbp2 pre macslew_bias
XIN vdd vss inp inn vbn vcn vbp vcp pa na pg ng macslew_input
XAB vdd vss eni vbn2 vbp2 vfp vfn pa na pg ng out macslew_classab
XCOMP vss out pg ng macslew_comp
.ends model_base

* 10 uA from a kit pmos mirror on its own supply
VBB vbb 0 {vdd}
IREF bref 0 10u
XQ1 bref bref vbb vbb sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XQ2 ib1 bref vbb vbb sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XQ3 ib2 bref vbb vbb sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
