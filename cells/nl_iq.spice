.subckt nl_iq vdd vss inip inin outip outin inqp inqn outqp outqn trim2 trim1 trim0 test_en test_en_i test_en_q test_short test_sel tpadp tpadn bias_ok
XBIAS vdd vss vcm ibn ibp bias_ok test_en tbias nl_bias
XI    vdd vss inip inin outip outin trim2 trim1 trim0 test_en_i test_short test_sel tpadp tpadn vcm ibn ibp tbias nl_chan
XQ    vdd vss inqp inqn outqp outqn trim2 trim1 trim0 test_en_q test_short test_sel tpadp tpadn vcm ibn ibp tbias nl_chan

* TEST_EN PULL-DOWN
* nl_bias has none of its own, and test_en reaches no nl_testpath here
XMPD  test_en vdd vss vss sg13_lv_nmos w=0.15u l=10u  ; as nl_testpath's, ~1 uA at a high pin
*
* Estimated wire loads (schematic only):
* nl_bias sits between the channels; its buses reach each channel's input
* stage and ladder as in nl_top (0.5 mm) plus 0.2 mm across the bias block:
* about 1.2 mm each at 0.08 fF/um
CWBN ibn vss 96f
CWBP ibp vss 96f
CWCM vcm vss 96f
* tbias to the two test paths beside the pads: about 1 mm
CWTB tbias vss 80f
* the far channel's followers to the pad pair: about 1.5 mm a pad
CWPP tpadp vss 120f
CWPN tpadn vss 120f
.ends nl_iq
