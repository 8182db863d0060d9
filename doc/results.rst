Results
=======

The tables below are a copy of ``build/report/tables.rst`` from one ``make lib`` run at commit
b95efae on 2026-12-19, on 8 cores (1 min 50 s wall, 3 min 20 s of CPU). They give the power that
each legal state draws from VPWR and from VPB at the four corners. The last column is the figure of
the shipped ``sky130_fd_sc_hd__tt_025C_1v80`` library for the same state, for reference only; it is
the total of its one ``leakage_power`` group, and no gate is applied to it yet.

Three things stand out. VPB carries almost all of the leakage at -40 and 25 C, because the
pfet_01v8_hvt devices draw pA of GIDL into the n-well. VPWR grows by three to four decades between
25 and 150 C as subthreshold channel current takes over, so at 150 C it is 98 % of the total. The
states that store a 1 in dfrtp_1 draw 2.4 to 4 times the shipped figure at 25 C, while the states
that store a 0 lie within 40 % of it.


sky130_fd_sc_hd__dfrtp_1
------------------------

Leakage power per state in pW, from VPWR and from VPB.

========================  =======================  =======================  =======================  =======================  ================
State (when)              tt_n40C_1v80 VPWR / VPB  tt_025C_1v80 VPWR / VPB  tt_125C_1v80 VPWR / VPB  tt_150C_1v80 VPWR / VPB  kit tt_025C_1v80
========================  =======================  =======================  =======================  =======================  ================
``!CLK&!D&!RESET_B&!IQ``  0.108 / 16.174           0.294 / 16.285           222.036 / 16.519         942.984 / 16.523         13.759          
``!CLK&!D&RESET_B&!IQ``   0.108 / 16.174           0.327 / 16.285           238.484 / 16.519         988.272 / 16.523         14.134          
``!CLK&!D&RESET_B&IQ``    0.181 / 17.443           0.664 / 17.443           274.112 / 17.444         1005.630 / 17.447        7.257           
``!CLK&D&!RESET_B&!IQ``   0.073 / 17.618           0.453 / 17.729           254.389 / 17.963         977.258 / 17.967         14.083          
``!CLK&D&RESET_B&!IQ``    0.073 / 17.618           0.482 / 17.733           261.379 / 17.992         985.329 / 17.994         14.250          
``!CLK&D&RESET_B&IQ``     0.145 / 18.887           0.664 / 18.890           221.996 / 18.916         755.109 / 18.916         5.715           
``CLK&!D&!RESET_B&!IQ``   0.144 / 12.065           0.322 / 12.068           214.499 / 12.089         910.777 / 12.092         13.612          
``CLK&!D&RESET_B&!IQ``    0.144 / 12.065           0.377 / 12.068           241.914 / 12.089         986.004 / 12.092         14.411          
``CLK&!D&RESET_B&IQ``     0.145 / 14.904           0.781 / 15.094           268.952 / 15.451         910.404 / 15.444         6.513           
``CLK&D&!RESET_B&!IQ``    0.108 / 20.195           0.313 / 20.199           248.910 / 20.220         1046.285 / 20.223        14.665          
``CLK&D&RESET_B&!IQ``     0.108 / 20.195           0.368 / 20.199           276.325 / 20.221         1121.514 / 20.223        15.463          
``CLK&D&RESET_B&IQ``      0.109 / 23.034           0.617 / 23.225           228.353 / 23.582         798.328 / 23.575         5.965           
========================  =======================  =======================  =======================  =======================  ================

Pin capacitance in fF, the largest over the states whose edge changes no output.

=======  ========================  ========================  ========================  ========================
Pin      tt_n40C_1v80 rise / fall  tt_025C_1v80 rise / fall  tt_125C_1v80 rise / fall  tt_150C_1v80 rise / fall
=======  ========================  ========================  ========================  ========================
CLK      1.201 / 1.024             1.228 / 1.060             1.259 / 1.127             1.265 / 1.144           
D        0.938 / 0.888             0.971 / 0.908             1.011 / 0.946             1.018 / 0.956           
RESET_B  1.827 / 1.786             1.865 / 1.840             1.923 / 1.933             1.937 / 1.956           
=======  ========================  ========================  ========================  ========================

sky130_fd_sc_hd__dlxtn_1
------------------------

Leakage power per state in pW, from VPWR and from VPB.

==================  =======================  =======================  =======================  =======================  ================
State (when)        tt_n40C_1v80 VPWR / VPB  tt_025C_1v80 VPWR / VPB  tt_125C_1v80 VPWR / VPB  tt_150C_1v80 VPWR / VPB  kit tt_025C_1v80
==================  =======================  =======================  =======================  =======================  ================
``!D&!GATE_N&!IQ``  0.055 / 9.442            0.393 / 9.521            237.921 / 9.606          929.086 / 9.599          7.624           
``!D&GATE_N&!IQ``   0.055 / 9.450            0.389 / 9.565            211.235 / 9.812          808.153 / 9.814          7.545           
``!D&GATE_N&IQ``    0.127 / 5.305            0.572 / 5.304            229.336 / 5.306          829.055 / 5.307          7.604           
``D&!GATE_N&IQ``    0.109 / 7.894            0.461 / 7.893            243.780 / 7.895          956.692 / 7.897          8.532           
``D&GATE_N&!IQ``    0.037 / 12.039           0.331 / 12.151           254.297 / 12.385         1022.947 / 12.389        9.004           
``D&GATE_N&IQ``     0.109 / 7.894            0.461 / 7.893            243.780 / 7.895          956.692 / 7.897          8.438           
==================  =======================  =======================  =======================  =======================  ================

Pin capacitance in fF, the largest over the states whose edge changes no output.

======  ========================  ========================  ========================  ========================
Pin     tt_n40C_1v80 rise / fall  tt_025C_1v80 rise / fall  tt_125C_1v80 rise / fall  tt_150C_1v80 rise / fall
======  ========================  ========================  ========================  ========================
D       1.197 / 1.022             1.235 / 1.059             1.273 / 1.129             1.281 / 1.147           
GATE_N  1.198 / 1.024             1.230 / 1.060             1.265 / 1.128             1.273 / 1.145           
======  ========================  ========================  ========================  ========================
