Results
=======

Every figure on this page comes from one run of ``bash .ci/run`` (``make check``) on a clean clone
at commit 1d809da on 2026-12-20, on 8 cores that other work shared: 1075 s wall and 50 min of CPU
for the whole check, of which the measurement of six cells at four corners (``make lib``) took 85 s
for leakage and 254 s for capacitance. The tables are copies of ``build/report/summary.rst``,
``build/power/summary.rst`` and ``build/report/tables.rst`` from that run, unless a paragraph names
another.

Independent check and kit comparison
------------------------------------

The first four columns give the largest error of any written figure against the independent run
(``gileak verify``) in the per-cell and the merged libraries: each state's total and
``cell_leakage_power``, each state's four ``pg_current`` values, and the pin capacitances. The
bounds are 5 % or 1 pW (1 pW over 1.8 V for a current), and 2 %. The fifth column is the median
over states of the error of the state total against the shipped tt_025C_1v80 library, and the last
gives the same median over the states that store 0 and over those that store 1. The 25 % bound is
widened to 50 % for the whole class, with this measured reason from the run: GIDL is at least 88 %
of every state's leakage at 25 C, and in 71 of 84 states the shipped figure lies between our
leakage less its GIDL and our total, so the shipped figures carry only part of the GIDL.
edfxtp_1, sdfxtp_2 and dlclkp_4 miss even the wider bound, so they are left out of every written
library and stand in ``signoff/pending`` with their errors.

The medians by stored value show what the cell median hides. dfrtp_1 passes at 31.1 %, but its
states that store 1 sit 196 % above the shipped figures against 24 % for those that store 0, and
edfxtp_1 shows the same split (156 % against 8 %). The gate stays on the cell median.

=========  ===================================  ===================================  ===================================  ===================================  =================  ================
Cell       tt_n40C_1v80 total / currents / cap  tt_025C_1v80 total / currents / cap  tt_125C_1v80 total / currents / cap  tt_150C_1v80 total / currents / cap  kit median         IQ=0 / IQ=1     
=========  ===================================  ===================================  ===================================  ===================================  =================  ================
dfrtp_1    0.01 % / 0.17 % / 0.10 %             0.01 % / 0.16 % / 0.09 %             0.00 % / 0.12 % / 0.09 %             0.00 % / 0.09 % / 0.11 %             31.1 % (pass)      24.2 % / 195.8 %
dlclkp_4   not written                          not written                          not written                          not written                          91.9 % (left out)  79.4 % / 107.8 %
dlxtn_1    0.01 % / 0.21 % / 0.10 %             0.02 % / 0.16 % / 0.09 %             0.00 % / 0.10 % / 0.10 %             0.00 % / 0.07 % / 0.08 %             26.4 % (pass)      31.9 % / 2.1 %  
edfxtp_1   not written                          not written                          not written                          not written                          56.6 % (left out)  8.1 % / 156.4 % 
sdfxtp_2   not written                          not written                          not written                          not written                          85.2 % (left out)  116.6 % / 63.3 %
sdlclkp_1  0.00 % / 0.16 % / 0.10 %             0.02 % / 0.16 % / 0.09 %             0.00 % / 0.12 % / 0.09 %             0.00 % / 0.09 % / 0.12 %             43.0 % (pass)      17.9 % / 81.0 % 
=========  ===================================  ===================================  ===================================  ===================================  =================  ================

OpenSTA's leakage
-----------------

``python -m gileak.power`` placed each written cell alone in a design with a 10 ns clock and ran
OpenSTA 3.1's ``report_power`` once for every static combination of the other inputs. The table
gives the per-cell libraries at 25 and 150 C: the reported leakage, the leak table's state totals
weighted as OpenSTA weights them (the gated figure, within 1 %), the share that OpenSTA gave each
stored value of a held state, and the same totals weighted by the stored value that the cell's
logic gives. Every figure of the 16 libraries, per cell and merged, passed.

=========  ============  ===============  =================  =============================  =======  ====================  =========================
Cell       Corner        Static inputs    report_power (pW)  Table, OpenSTA's weights (pW)  Error    Stored value's share  Table, logic weights (pW)
=========  ============  ===============  =================  =============================  =======  ====================  =========================
dfrtp_1    tt_025C_1v80  ``!D&!RESET_B``  14.484             14.484                         -0.00 %  forced                14.484                   
dfrtp_1    tt_025C_1v80  ``!D&RESET_B``   14.528             14.528                         +0.00 %  IQ 0, !IQ 1           14.528                   
dfrtp_1    tt_025C_1v80  ``D&!RESET_B``   19.347             19.347                         +0.00 %  forced                19.347                   
dfrtp_1    tt_025C_1v80  ``D&RESET_B``    21.698             21.698                         -0.00 %  IQ 1, !IQ 0           21.698                   
dlxtn_1    tt_025C_1v80  ``!D``           9.934              9.934                          -0.00 %  IQ 0, !IQ 1           9.934                    
dlxtn_1    tt_025C_1v80  ``D``            8.354              8.354                          -0.00 %  IQ 1, !IQ 0           8.354                    
sdlclkp_1  tt_025C_1v80  ``!GATE&!SCE``   8.425              8.425                          +0.00 %  IQ 0, !IQ 1           8.425                    
sdlclkp_1  tt_025C_1v80  ``!GATE&SCE``    11.316             11.316                         -0.00 %  IQ 0, !IQ 1           13.411                   
sdlclkp_1  tt_025C_1v80  ``GATE&!SCE``    14.780             14.780                         +0.00 %  IQ 0.5, !IQ 0.5       15.828                   
sdlclkp_1  tt_025C_1v80  ``GATE&SCE``     14.777             14.777                         -0.00 %  IQ 0.5, !IQ 0.5       15.825                   
dfrtp_1    tt_150C_1v80  ``!D&!RESET_B``  941.188            941.188                        +0.00 %  forced                941.188                  
dfrtp_1    tt_150C_1v80  ``!D&RESET_B``   1001.446           1001.446                       -0.00 %  IQ 0, !IQ 1           1001.446                 
dfrtp_1    tt_150C_1v80  ``D&!RESET_B``   1030.866           1030.867                       -0.00 %  forced                1030.867                 
dfrtp_1    tt_150C_1v80  ``D&RESET_B``    797.964            797.964                        -0.00 %  IQ 1, !IQ 0           797.964                  
dlxtn_1    tt_150C_1v80  ``!D``           878.326            878.326                        -0.00 %  IQ 0, !IQ 1           878.326                  
dlxtn_1    tt_150C_1v80  ``D``            964.589            964.589                        +0.00 %  IQ 1, !IQ 0           964.589                  
sdlclkp_1  tt_150C_1v80  ``!GATE&!SCE``   998.457            998.457                        +0.00 %  IQ 0, !IQ 1           998.457                  
sdlclkp_1  tt_150C_1v80  ``!GATE&SCE``    1097.571           1097.572                       -0.00 %  IQ 0, !IQ 1           1087.449                 
sdlclkp_1  tt_150C_1v80  ``GATE&!SCE``    1135.520           1135.520                       -0.00 %  IQ 0.5, !IQ 0.5       1130.458                 
sdlclkp_1  tt_150C_1v80  ``GATE&SCE``     951.110            951.110                        +0.00 %  IQ 0.5, !IQ 0.5       946.048                  
=========  ============  ===============  =================  =============================  =======  ====================  =========================

The two weightings agree for dfrtp_1 and dlxtn_1. For sdlclkp_1 OpenSTA takes GCLK as independent of
CLK and leaves the test enable out of the gate's duty, so with SCE high and GATE low it takes the
latch to hold 0 where it holds 1, and reports 15.6 % less at 25 C than the logic gives, and 0.9 % more
at 150 C.

The layout of the previous release, one ``leakage_power`` group per state and per supply, gave
0.308 pW for dfrtp_1 with D and RESET_B low at 25 C, where its two states weighted by the clock's
duty give 14.48 pW, because OpenSTA sums only the groups under VPWR and the VPB groups carry the
GIDL. At 150 C, where VPWR dominates, it gave 0.927 nW against 0.941 nW. These two figures come
from ``python -m gileak.power`` run on the libraries of the clean-clone ``make check`` of commit
8684d7e, the last in that layout. In the present layout the same design reports 14.484 pW and
0.941 nW, as the table above shows.

Per-state leakage and pin capacitance
-------------------------------------

VPB carries almost all of the leakage at -40 and 25 C, because the pfet_01v8_hvt devices draw pA of
GIDL into the n-well. VPWR grows by three to four decades between 25 and 150 C as subthreshold
channel current takes over, and at 150 C it is 97 % or more of the total (VPB is 89 % or more at
25 C). The last leakage column is the shipped figure of the same state, for reference. The three
cells that are left out are listed too, because their measurement is complete.


sky130_fd_sc_hd__dfrtp_1
------------------------

Leakage power per state in pW, from VPWR and from VPB.

======================  =======================  =======================  =======================  =======================  ================
State (when)            tt_n40C_1v80 VPWR / VPB  tt_025C_1v80 VPWR / VPB  tt_125C_1v80 VPWR / VPB  tt_150C_1v80 VPWR / VPB  kit tt_025C_1v80
======================  =======================  =======================  =======================  =======================  ================
``!CLK&!D&!RESET_B``    0.108 / 16.174           0.294 / 16.285           222.036 / 16.519         942.984 / 16.523         13.759          
``!CLK&!D&RESET_B&!Q``  0.108 / 16.174           0.327 / 16.285           238.484 / 16.519         988.272 / 16.523         14.134          
``!CLK&!D&RESET_B&Q``   0.181 / 17.443           0.664 / 17.443           274.112 / 17.444         1005.630 / 17.447        7.257           
``!CLK&D&!RESET_B``     0.073 / 17.618           0.453 / 17.729           254.389 / 17.963         977.258 / 17.967         14.083          
``!CLK&D&RESET_B&!Q``   0.073 / 17.618           0.482 / 17.733           261.379 / 17.992         985.329 / 17.994         14.250          
``!CLK&D&RESET_B&Q``    0.145 / 18.887           0.664 / 18.890           221.996 / 18.916         755.109 / 18.916         5.715           
``CLK&!D&!RESET_B``     0.144 / 12.065           0.322 / 12.068           214.499 / 12.089         910.777 / 12.092         13.612          
``CLK&!D&RESET_B&!Q``   0.144 / 12.065           0.377 / 12.068           241.914 / 12.089         986.004 / 12.092         14.411          
``CLK&!D&RESET_B&Q``    0.145 / 14.904           0.781 / 15.094           268.952 / 15.451         910.404 / 15.444         6.513           
``CLK&D&!RESET_B``      0.108 / 20.195           0.313 / 20.199           248.910 / 20.220         1046.285 / 20.223        14.665          
``CLK&D&RESET_B&!Q``    0.108 / 20.195           0.368 / 20.199           276.325 / 20.221         1121.514 / 20.223        15.463          
``CLK&D&RESET_B&Q``     0.109 / 23.034           0.617 / 23.225           228.353 / 23.582         798.328 / 23.575         5.965           
======================  =======================  =======================  =======================  =======================  ================

Pin capacitance in fF, the largest over the states whose edge changes no output.

=======  ========================  ========================  ========================  ========================
Pin      tt_n40C_1v80 rise / fall  tt_025C_1v80 rise / fall  tt_125C_1v80 rise / fall  tt_150C_1v80 rise / fall
=======  ========================  ========================  ========================  ========================
CLK      1.201 / 1.024             1.228 / 1.060             1.259 / 1.127             1.265 / 1.144           
D        0.938 / 0.888             0.971 / 0.908             1.011 / 0.946             1.018 / 0.956           
RESET_B  1.827 / 1.786             1.865 / 1.840             1.923 / 1.933             1.937 / 1.956           
=======  ========================  ========================  ========================  ========================

sky130_fd_sc_hd__dlclkp_4
-------------------------

Leakage power per state in pW, from VPWR and from VPB.

===================  =======================  =======================  =======================  =======================  ================
State (when)         tt_n40C_1v80 VPWR / VPB  tt_025C_1v80 VPWR / VPB  tt_125C_1v80 VPWR / VPB  tt_150C_1v80 VPWR / VPB  kit tt_025C_1v80
===================  =======================  =======================  =======================  =======================  ================
``!CLK&!GATE``       0.109 / 16.171           0.320 / 16.171           390.311 / 16.174         1747.332 / 16.180        8.986           
``!CLK&GATE``        0.091 / 17.591           0.554 / 17.671           434.860 / 17.756         1815.863 / 17.753        8.640           
``CLK&!GATE&!GCLK``  0.109 / 16.172           0.483 / 16.171           429.460 / 16.174         1847.193 / 16.180        9.282           
``CLK&!GATE&GCLK``   0.111 / 12.168           1.216 / 12.278           439.601 / 12.513         1531.417 / 12.517        6.739           
``CLK&GATE&!GCLK``   0.109 / 16.171           0.532 / 16.171           450.422 / 16.173         1904.516 / 16.180        9.642           
``CLK&GATE&GCLK``    0.111 / 12.167           1.212 / 12.281           431.945 / 12.529         1501.582 / 12.532        6.492           
===================  =======================  =======================  =======================  =======================  ================

Pin capacitance in fF, the largest over the states whose edge changes no output.

====  ========================  ========================  ========================  ========================
Pin   tt_n40C_1v80 rise / fall  tt_025C_1v80 rise / fall  tt_125C_1v80 rise / fall  tt_150C_1v80 rise / fall
====  ========================  ========================  ========================  ========================
CLK   3.048 / 2.613             3.124 / 2.717             3.207 / 2.913             3.225 / 2.963           
GATE  1.145 / 1.010             1.183 / 1.043             1.226 / 1.109             1.235 / 1.129           
====  ========================  ========================  ========================  ========================

sky130_fd_sc_hd__dlxtn_1
------------------------

Leakage power per state in pW, from VPWR and from VPB.

================  =======================  =======================  =======================  =======================  ================
State (when)      tt_n40C_1v80 VPWR / VPB  tt_025C_1v80 VPWR / VPB  tt_125C_1v80 VPWR / VPB  tt_150C_1v80 VPWR / VPB  kit tt_025C_1v80
================  =======================  =======================  =======================  =======================  ================
``!D&!GATE_N``    0.055 / 9.442            0.393 / 9.521            237.921 / 9.606          929.086 / 9.599          7.624           
``!D&GATE_N&!Q``  0.055 / 9.450            0.389 / 9.565            211.235 / 9.812          808.153 / 9.814          7.545           
``!D&GATE_N&Q``   0.127 / 5.305            0.572 / 5.304            229.336 / 5.306          829.055 / 5.307          7.604           
``D&!GATE_N``     0.109 / 7.894            0.461 / 7.893            243.780 / 7.895          956.692 / 7.897          8.532           
``D&GATE_N&!Q``   0.037 / 12.039           0.331 / 12.151           254.297 / 12.385         1022.947 / 12.389        9.004           
``D&GATE_N&Q``    0.109 / 7.894            0.461 / 7.893            243.780 / 7.895          956.692 / 7.897          8.438           
================  =======================  =======================  =======================  =======================  ================

Pin capacitance in fF, the largest over the states whose edge changes no output.

======  ========================  ========================  ========================  ========================
Pin     tt_n40C_1v80 rise / fall  tt_025C_1v80 rise / fall  tt_125C_1v80 rise / fall  tt_150C_1v80 rise / fall
======  ========================  ========================  ========================  ========================
D       1.197 / 1.022             1.235 / 1.059             1.273 / 1.129             1.281 / 1.147           
GATE_N  1.198 / 1.024             1.230 / 1.060             1.265 / 1.128             1.273 / 1.145           
======  ========================  ========================  ========================  ========================

sky130_fd_sc_hd__edfxtp_1
-------------------------

Leakage power per state in pW, from VPWR and from VPB.

==================  =======================  =======================  =======================  =======================  ================
State (when)        tt_n40C_1v80 VPWR / VPB  tt_025C_1v80 VPWR / VPB  tt_125C_1v80 VPWR / VPB  tt_150C_1v80 VPWR / VPB  kit tt_025C_1v80
==================  =======================  =======================  =======================  =======================  ================
``!CLK&!D&!DE&!Q``  0.199 / 10.521           0.512 / 10.520           295.942 / 10.522         1210.611 / 10.526        11.449          
``!CLK&!D&!DE&Q``   0.091 / 13.500           0.687 / 13.718           309.753 / 14.116         1117.272 / 14.115        6.793           
``!CLK&!D&DE&!Q``   0.181 / 13.110           0.450 / 13.109           331.349 / 13.112         1395.571 / 13.116        12.152          
``!CLK&!D&DE&Q``    0.181 / 11.950           0.650 / 12.060           303.158 / 12.295         1143.290 / 12.299        6.992           
``!CLK&D&!DE&!Q``   0.235 / 10.521           0.566 / 10.520           307.646 / 10.522         1242.786 / 10.526        11.664          
``!CLK&D&!DE&Q``    0.091 / 16.014           0.679 / 16.139           276.847 / 16.432         973.575 / 16.435         5.466           
``!CLK&D&DE&!Q``    0.109 / 17.249           0.533 / 17.352           416.639 / 17.497         1687.478 / 17.500        14.400          
``!CLK&D&DE&Q``     0.073 / 18.603           0.618 / 18.727           312.254 / 19.021         1158.533 / 19.025        7.869           
``CLK&!D&!DE&!Q``   0.235 / 10.521           0.565 / 10.520           307.852 / 10.522         1243.323 / 10.526        11.827          
``CLK&!D&!DE&Q``    0.091 / 17.610           0.690 / 17.935           318.238 / 18.546         1152.264 / 18.548        6.978           
``CLK&!D&DE&!Q``    0.217 / 13.109           0.503 / 13.108           343.259 / 13.111         1428.282 / 13.116        12.530          
``CLK&!D&DE&Q``     0.164 / 13.469           0.872 / 13.695           326.228 / 14.182         1121.827 / 14.188        7.189           
``CLK&D&!DE&!Q``    0.271 / 10.521           0.619 / 10.520           319.556 / 10.522         1275.496 / 10.526        12.042          
``CLK&D&!DE&Q``     0.091 / 20.124           0.683 / 20.356           285.326 / 20.862         1008.544 / 20.866        5.651           
``CLK&D&DE&!Q``     0.163 / 19.838           0.469 / 19.938           457.389 / 20.064         1923.432 / 20.068        15.537          
``CLK&D&DE&Q``      0.073 / 22.713           0.621 / 22.945           320.733 / 23.452         1193.588 / 23.456        8.055           
==================  =======================  =======================  =======================  =======================  ================

Pin capacitance in fF, the largest over the states whose edge changes no output.

===  ========================  ========================  ========================  ========================
Pin  tt_n40C_1v80 rise / fall  tt_025C_1v80 rise / fall  tt_125C_1v80 rise / fall  tt_150C_1v80 rise / fall
===  ========================  ========================  ========================  ========================
CLK  1.200 / 1.025             1.228 / 1.060             1.260 / 1.127             1.267 / 1.144           
D    1.179 / 1.012             1.194 / 1.040             1.213 / 1.090             1.217 / 1.104           
DE   2.392 / 2.051             2.466 / 2.133             2.547 / 2.284             2.563 / 2.322           
===  ========================  ========================  ========================  ========================

sky130_fd_sc_hd__sdfxtp_2
-------------------------

Leakage power per state in pW, from VPWR and from VPB.

========================  =======================  =======================  =======================  =======================  ================
State (when)              tt_n40C_1v80 VPWR / VPB  tt_025C_1v80 VPWR / VPB  tt_125C_1v80 VPWR / VPB  tt_150C_1v80 VPWR / VPB  kit tt_025C_1v80
========================  =======================  =======================  =======================  =======================  ================
``!CLK&!D&!SCD&!SCE&!Q``  0.145 / 18.859           0.597 / 18.970           343.421 / 19.205         1379.594 / 19.211        8.761           
``!CLK&!D&!SCD&!SCE&Q``   0.236 / 11.998           0.998 / 11.997           367.703 / 11.998         1325.123 / 12.002        8.616           
``!CLK&!D&!SCD&SCE&!Q``   0.163 / 21.447           0.557 / 21.558           375.111 / 21.794         1554.543 / 21.801        9.495           
``!CLK&!D&!SCD&SCE&Q``    0.254 / 14.586           0.958 / 14.585           399.393 / 14.587         1500.073 / 14.592        9.349           
``!CLK&!D&SCD&!SCE&!Q``   0.145 / 18.858           0.630 / 18.969           358.841 / 19.205         1421.778 / 19.210        9.248           
``!CLK&!D&SCD&!SCE&Q``    0.236 / 11.997           1.031 / 11.997           383.124 / 11.999         1367.307 / 12.002        9.102           
``!CLK&!D&SCD&SCE&!Q``    0.073 / 19.008           0.662 / 19.322           471.086 / 19.824         1882.226 / 19.825        11.165          
``!CLK&!D&SCD&SCE&Q``     0.164 / 12.146           0.908 / 12.349           420.363 / 12.618         1580.184 / 12.616        9.606           
``!CLK&D&!SCD&!SCE&!Q``   0.091 / 21.446           0.729 / 21.561           454.861 / 21.816         1778.700 / 21.823        10.072          
``!CLK&D&!SCD&!SCE&Q``    0.182 / 14.585           0.975 / 14.587           404.137 / 14.610         1476.658 / 14.614        8.513           
``!CLK&D&!SCD&SCE&!Q``    0.199 / 21.447           0.612 / 21.558           386.815 / 21.793         1586.718 / 21.801        9.869           
``!CLK&D&!SCD&SCE&Q``     0.290 / 14.587           1.012 / 14.586           411.097 / 14.588         1532.247 / 14.592        9.723           
``!CLK&D&SCD&!SCE&!Q``    0.091 / 21.448           0.719 / 21.570           412.358 / 21.843         1594.263 / 21.848        9.615           
``!CLK&D&SCD&!SCE&Q``     0.182 / 14.586           0.965 / 14.596           361.635 / 14.636         1292.221 / 14.639        8.056           
``!CLK&D&SCD&SCE&!Q``     0.073 / 21.522           0.654 / 21.744           438.174 / 22.142         1738.506 / 22.145        10.822          
``!CLK&D&SCD&SCE&Q``      0.164 / 14.661           0.900 / 14.772           387.451 / 14.935         1436.464 / 14.936        9.264           
``CLK&!D&!SCD&!SCE&!Q``   0.181 / 14.749           0.647 / 14.752           346.846 / 14.774         1377.310 / 14.778        8.856           
``CLK&!D&!SCD&!SCE&Q``    0.200 / 9.452            1.111 / 9.563            351.997 / 9.798          1190.637 / 9.801         8.840           
``CLK&!D&!SCD&SCE&!Q``    0.199 / 17.339           0.607 / 17.342           378.536 / 17.363         1552.260 / 17.369        9.589           
``CLK&!D&!SCD&SCE&Q``     0.218 / 12.041           1.071 / 12.152           383.687 / 12.387         1365.587 / 12.391        9.573           
``CLK&!D&SCD&!SCE&!Q``    0.181 / 14.750           0.680 / 14.753           362.266 / 14.774         1419.493 / 14.779        9.343           
``CLK&!D&SCD&!SCE&Q``     0.200 / 9.452            1.144 / 9.563            367.417 / 9.798          1232.819 / 9.800         9.326           
``CLK&!D&SCD&SCE&!Q``     0.109 / 21.553           0.548 / 21.756           486.792 / 22.025         2016.705 / 22.026        11.314          
``CLK&!D&SCD&SCE&Q``      0.128 / 16.256           0.858 / 16.567           416.933 / 17.049         1582.449 / 17.048        9.510           
``CLK&D&!SCD&!SCE&!Q``    0.127 / 23.992           0.616 / 23.995           470.566 / 24.018         1913.177 / 24.024        10.221          
``CLK&D&!SCD&!SCE&Q``     0.146 / 18.696           0.925 / 18.806           400.707 / 19.041         1478.915 / 19.045        8.417           
``CLK&D&!SCD&SCE&!Q``     0.235 / 17.337           0.661 / 17.340           390.240 / 17.363         1584.434 / 17.368        9.963           
``CLK&D&!SCD&SCE&Q``      0.254 / 12.041           1.126 / 12.152           395.390 / 12.386         1397.752 / 12.390        9.947           
``CLK&D&SCD&!SCE&!Q``     0.127 / 23.993           0.605 / 24.002           428.064 / 24.043         1728.742 / 24.049        9.765           
``CLK&D&SCD&!SCE&Q``      0.146 / 18.695           0.915 / 18.813           358.204 / 19.066         1294.479 / 19.070        7.961           
``CLK&D&SCD&SCE&!Q``      0.109 / 24.067           0.541 / 24.177           453.880 / 24.342         1872.983 / 24.345        10.972          
``CLK&D&SCD&SCE&Q``       0.128 / 18.769           0.850 / 18.987           384.020 / 19.364         1438.723 / 19.366        9.168           
========================  =======================  =======================  =======================  =======================  ================

Pin capacitance in fF, the largest over the states whose edge changes no output.

===  ========================  ========================  ========================  ========================
Pin  tt_n40C_1v80 rise / fall  tt_025C_1v80 rise / fall  tt_125C_1v80 rise / fall  tt_150C_1v80 rise / fall
===  ========================  ========================  ========================  ========================
CLK  1.200 / 1.024             1.228 / 1.060             1.259 / 1.127             1.265 / 1.144           
D    1.175 / 1.011             1.193 / 1.039             1.213 / 1.090             1.216 / 1.104           
SCD  1.197 / 1.015             1.234 / 1.050             1.275 / 1.121             1.284 / 1.140           
SCE  2.388 / 2.031             2.454 / 2.101             2.524 / 2.242             2.538 / 2.279           
===  ========================  ========================  ========================  ========================

sky130_fd_sc_hd__sdlclkp_1
--------------------------

Leakage power per state in pW, from VPWR and from VPB.

========================  =======================  =======================  =======================  =======================  ================
State (when)              tt_n40C_1v80 VPWR / VPB  tt_025C_1v80 VPWR / VPB  tt_125C_1v80 VPWR / VPB  tt_150C_1v80 VPWR / VPB  kit tt_025C_1v80
========================  =======================  =======================  =======================  =======================  ================
``!CLK&!GATE&!SCE``       0.127 / 8.021            0.362 / 8.021            228.939 / 8.023          952.985 / 8.026          13.883          
``!CLK&!GATE&SCE``        0.091 / 9.481            0.415 / 9.584            235.585 / 9.729          925.505 / 9.728          8.765           
``!CLK&GATE&!SCE``        0.091 / 11.995           0.418 / 11.998           245.175 / 12.019         966.221 / 12.021         8.609           
``!CLK&GATE&SCE``         0.091 / 11.994           0.408 / 12.005           202.673 / 12.046         781.785 / 12.047         7.887           
``CLK&!GATE&!SCE&!GCLK``  0.162 / 8.021            0.448 / 8.020            256.269 / 8.022          1027.879 / 8.025         14.527          
``CLK&!GATE&!SCE&GCLK``   0.109 / 11.912           0.791 / 12.023           350.291 / 12.257         1250.984 / 12.261        7.080           
``CLK&!GATE&SCE&!GCLK``   0.108 / 12.162           0.370 / 12.262           302.075 / 12.388         1247.521 / 12.388        15.381          
``CLK&!GATE&SCE&GCLK``    0.055 / 16.053           0.559 / 16.264           321.087 / 16.622         1223.042 / 16.623        6.495           
``CLK&GATE&!SCE&!GCLK``   0.108 / 14.676           0.373 / 14.675           311.666 / 14.677         1288.237 / 14.682        15.224          
``CLK&GATE&!SCE&GCLK``    0.055 / 18.566           0.562 / 18.678           330.678 / 18.912         1263.758 / 18.916        6.338           
``CLK&GATE&SCE&!GCLK``    0.108 / 14.676           0.363 / 14.683           269.163 / 14.704         1103.803 / 14.707        14.503          
``CLK&GATE&SCE&GCLK``     0.055 / 18.567           0.552 / 18.685           288.175 / 18.938         1079.323 / 18.942        5.617           
========================  =======================  =======================  =======================  =======================  ================

Pin capacitance in fF, the largest over the states whose edge changes no output.

====  ========================  ========================  ========================  ========================
Pin   tt_n40C_1v80 rise / fall  tt_025C_1v80 rise / fall  tt_125C_1v80 rise / fall  tt_150C_1v80 rise / fall
====  ========================  ========================  ========================  ========================
CLK   2.391 / 2.056             2.447 / 2.139             2.513 / 2.289             2.528 / 2.327           
GATE  1.169 / 1.014             1.211 / 1.046             1.251 / 1.100             1.260 / 1.112           
SCE   1.189 / 1.019             1.223 / 1.051             1.255 / 1.119             1.262 / 1.138           
====  ========================  ========================  ========================  ========================
