.subckt nl_chan vdd vss inp inn outp outn trim2 trim1 trim0 test_en test_short test_sel tpadp tpadn vcm ibn ibp tbias
XIN   vdd vss inp inn aop aon vcm ibn ibp nl_input
XLAD  vdd vss aop aon outp outn vcm trim2 trim1 trim0 ibn ibp nl_ladder
XTP   vdd vss inp inn aop aon outp outn tpadp tpadn test_en test_short test_sel tbias nl_testpath
*
* Estimated wire loads between the blocks (schematic only):
* aop/aon run from the input stage to the two input cells of the ladder and
* to the test mux: about 0.4 mm of Metal2 at 0.08 fF/um.
CWAP aop vss 32f
CWAN aon vss 32f
* the ladder's outputs to the test mux and the output pins: about 0.3 mm
CWOP outp vss 24f
CWON outn vss 24f
* the inputs to the test-path short: about 0.2 mm
CWIP inp vss 16f
CWIN inn vss 16f
.ends nl_chan
