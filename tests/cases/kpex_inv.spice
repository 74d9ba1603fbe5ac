* An inverter in klayout-pex's form (its ports in its own order, a net of KLayout's
* escaped $ names, continuation lines), written for the tests of kw.kpex. The capacitors sum to
* 1.0 fF; $6 touches only capacitors.
.SUBCKT case_inv VSS Y A VDD VPW
X$1 Y A VSS VPW sg13_hv_nmos w=6.8e-07 l=6e-07 as=2.312e-13 ad=2.312e-13
+ ps=2.04e-06 pd=2.04e-06
X$2 Y A VDD VDD sg13_hv_pmos w=1.02e-06 l=5e-07 as=3.468e-13 ad=3.468e-13
+ ps=2.72e-06 pd=2.72e-06
Cext_1 \$6 A 0.05f
Cext_2 \$6 VSS 0.1f
Cext_3 A VDD 0.125f
Cext_4 A VPW 0.2f
Cext_5 A Y 0.075f
Cext_6 VDD Y 0.15f
Cext_7 VSS VPW 0.25f
Cext_8 VPW Y 0.05f
.ENDS case_inv
