.subckt nl_top vdd vss inp inn outp outn trim2 trim1 trim0 test_en test_short test_sel tpadp tpadn bias_ok
XBIAS vdd vss vcm ibn ibp bias_ok test_en tbias nl_bias
XCH   vdd vss inp inn outp outn trim2 trim1 trim0 test_en test_short test_sel tpadp tpadn vcm ibn ibp tbias nl_chan
*
* Estimated wire loads (schematic only):
* bias and vcm from nl_bias to nl_input and the ladder: about 0.5 mm each
CWBN ibn vss 40f
CWBP ibp vss 40f
CWCM vcm vss 40f
.ends nl_top
