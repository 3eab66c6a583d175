.subckt nl_capbank a b t2 t1 t0 vdd vss c0=200p cu=80p

* FIXED PART C0
XC0A a b cap_cmim w={sqrt(c0/2/1.5e-3)} l={sqrt(c0/2/1.5e-3)}
XC0B b a cap_cmim w={sqrt(c0/2/1.5e-3)} l={sqrt(c0/2/1.5e-3)}
* bottom plates (Metal5 over substrate, about 0.006 fF/um2 of plate area: 0.4 % of C)
CBP0A b vss {0.004*c0/2}
CBP0B a vss {0.004*c0/2}

* CONTROL INVERTERS
* (minimum-length logic, one per bit)
XI0N t0b t0 vss vss sg13_lv_nmos w=1u l=0.13u
XI0P t0b t0 vdd vdd sg13_lv_pmos w=2u l=0.13u
XI1N t1b t1 vss vss sg13_lv_nmos w=1u l=0.13u
XI1P t1b t1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XI2N t2b t2 vss vss sg13_lv_nmos w=1u l=0.13u
XI2P t2b t2 vdd vdd sg13_lv_pmos w=2u l=0.13u

* UNIT 1
* (Cu): halves of Cu/2, each through its own gate
XC1A a x1a cap_cmim w={sqrt(cu/2/1.5e-3)} l={sqrt(cu/2/1.5e-3)}
XN1A x1a t0 b vss sg13_lv_nmos w={3.6e5*cu/2} l=1u
XP1A x1a t0b b vdd sg13_lv_pmos w={7.2e5*cu/2} l=1u
XC1B b x1b cap_cmim w={sqrt(cu/2/1.5e-3)} l={sqrt(cu/2/1.5e-3)}
XN1B x1b t0 a vss sg13_lv_nmos w={3.6e5*cu/2} l=1u
XP1B x1b t0b a vdd sg13_lv_pmos w={7.2e5*cu/2} l=1u
* bottom plates plus switch wiring (about 50 um of Metal2 at 0.03 fF/um)
CBP1A x1a vss {0.004*cu/2+1.5f}
CBP1B x1b vss {0.004*cu/2+1.5f}

* UNIT 2
* (2 Cu)
XC2A a x2a cap_cmim w={sqrt(cu/1.5e-3)} l={sqrt(cu/1.5e-3)}
XN2A x2a t1 b vss sg13_lv_nmos w={3.6e5*cu} l=1u
XP2A x2a t1b b vdd sg13_lv_pmos w={7.2e5*cu} l=1u
XC2B b x2b cap_cmim w={sqrt(cu/1.5e-3)} l={sqrt(cu/1.5e-3)}
XN2B x2b t1 a vss sg13_lv_nmos w={3.6e5*cu} l=1u
XP2B x2b t1b a vdd sg13_lv_pmos w={7.2e5*cu} l=1u
CBP2A x2a vss {0.004*cu+1.5f}
CBP2B x2b vss {0.004*cu+1.5f}

* UNIT 4
* (4 Cu)
XC4A a x4a cap_cmim w={sqrt(2*cu/1.5e-3)} l={sqrt(2*cu/1.5e-3)}
XN4A x4a t2 b vss sg13_lv_nmos w={3.6e5*2*cu} l=1u
XP4A x4a t2b b vdd sg13_lv_pmos w={7.2e5*2*cu} l=1u
XC4B b x4b cap_cmim w={sqrt(2*cu/1.5e-3)} l={sqrt(2*cu/1.5e-3)}
XN4B x4b t2 a vss sg13_lv_nmos w={3.6e5*2*cu} l=1u
XP4B x4b t2b a vdd sg13_lv_pmos w={7.2e5*2*cu} l=1u
CBP4A x4a vss {0.004*2*cu+1.5f}
CBP4B x4b vss {0.004*2*cu+1.5f}
.ends nl_capbank
