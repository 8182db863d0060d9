Results
=======

Every figure on this page comes from one run of ``bash .ci/run`` (``make check``) on a clean clone
at commit 1d809da on 2026-12-20, on 8 cores that other work shared: 1075 s wall and 50 min of CPU
for the whole check, of which the measurement of six cells at four corners (``make lib``) took 85 s
for leakage and 254 s for capacitance. The tables are copies of ``build/report/summary.rst``,
``build/power/summary.rst`` and ``build/report/tables.rst`` from that run, unless a paragraph names
another. The models are qualified up to 125 C, so every figure at 150 C on this page, in the text as
in the tables, is extrapolated from them. The cell tables mark such a corner with ``*``, as their
writers do.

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

=========  ===================================  ===================================  ===================================  =====================================  =================  ================
Cell       tt_n40C_1v80 total / currents / cap  tt_025C_1v80 total / currents / cap  tt_125C_1v80 total / currents / cap  tt_150C_1v80 * total / currents / cap  kit median         IQ=0 / IQ=1     
=========  ===================================  ===================================  ===================================  =====================================  =================  ================
dfrtp_1    0.01 % / 0.17 % / 0.10 %             0.01 % / 0.16 % / 0.09 %             0.00 % / 0.12 % / 0.09 %             0.00 % / 0.09 % / 0.11 %               31.1 % (pass)      24.2 % / 195.8 %
dlclkp_4   not written                          not written                          not written                          not written                            91.9 % (left out)  79.4 % / 107.8 %
dlxtn_1    0.01 % / 0.21 % / 0.10 %             0.02 % / 0.16 % / 0.09 %             0.00 % / 0.10 % / 0.10 %             0.00 % / 0.07 % / 0.08 %               26.4 % (pass)      31.9 % / 2.1 %  
edfxtp_1   not written                          not written                          not written                          not written                            56.6 % (left out)  8.1 % / 156.4 % 
sdfxtp_2   not written                          not written                          not written                          not written                            85.2 % (left out)  116.6 % / 63.3 %
sdlclkp_1  0.00 % / 0.16 % / 0.10 %             0.02 % / 0.16 % / 0.09 %             0.00 % / 0.12 % / 0.09 %             0.00 % / 0.09 % / 0.12 %               43.0 % (pass)      17.9 % / 81.0 % 
=========  ===================================  ===================================  ===================================  =====================================  =================  ================

Corners above 125 C lie beyond the models' qualified range, so their figures are extrapolated (marked ``*``).

OpenSTA's leakage
-----------------

``python -m gileak.power`` placed each written cell alone in a design with a 10 ns clock and ran
OpenSTA 3.1's ``report_power`` once for every static combination of the other inputs. The table
gives the per-cell libraries at 25 and 150 C: the reported leakage, the leak table's state totals
weighted as OpenSTA weights them (the gated figure, within 1 %), the share that OpenSTA gave each
stored value of a held state, and the same totals weighted by the stored value that the cell's
logic gives. Every figure of the 16 libraries, per cell and merged, passed.

=========  ==============  ===============  =================  =============================  =======  ====================  =========================
Cell       Corner          Static inputs    report_power (pW)  Table, OpenSTA's weights (pW)  Error    Stored value's share  Table, logic weights (pW)
=========  ==============  ===============  =================  =============================  =======  ====================  =========================
dfrtp_1    tt_025C_1v80    ``!D&!RESET_B``  14.484             14.484                         -0.00 %  forced                14.484                   
dfrtp_1    tt_025C_1v80    ``!D&RESET_B``   14.528             14.528                         +0.00 %  IQ 0, !IQ 1           14.528                   
dfrtp_1    tt_025C_1v80    ``D&!RESET_B``   19.347             19.347                         +0.00 %  forced                19.347                   
dfrtp_1    tt_025C_1v80    ``D&RESET_B``    21.698             21.698                         -0.00 %  IQ 1, !IQ 0           21.698                   
dlxtn_1    tt_025C_1v80    ``!D``           9.934              9.934                          -0.00 %  IQ 0, !IQ 1           9.934                    
dlxtn_1    tt_025C_1v80    ``D``            8.354              8.354                          -0.00 %  IQ 1, !IQ 0           8.354                    
sdlclkp_1  tt_025C_1v80    ``!GATE&!SCE``   8.425              8.425                          +0.00 %  IQ 0, !IQ 1           8.425                    
sdlclkp_1  tt_025C_1v80    ``!GATE&SCE``    11.316             11.316                         -0.00 %  IQ 0, !IQ 1           13.411                   
sdlclkp_1  tt_025C_1v80    ``GATE&!SCE``    14.780             14.780                         +0.00 %  IQ 0.5, !IQ 0.5       15.828                   
sdlclkp_1  tt_025C_1v80    ``GATE&SCE``     14.777             14.777                         -0.00 %  IQ 0.5, !IQ 0.5       15.825                   
dfrtp_1    tt_150C_1v80 *  ``!D&!RESET_B``  941.188            941.188                        +0.00 %  forced                941.188                  
dfrtp_1    tt_150C_1v80 *  ``!D&RESET_B``   1001.446           1001.446                       -0.00 %  IQ 0, !IQ 1           1001.446                 
dfrtp_1    tt_150C_1v80 *  ``D&!RESET_B``   1030.866           1030.867                       -0.00 %  forced                1030.867                 
dfrtp_1    tt_150C_1v80 *  ``D&RESET_B``    797.964            797.964                        -0.00 %  IQ 1, !IQ 0           797.964                  
dlxtn_1    tt_150C_1v80 *  ``!D``           878.326            878.326                        -0.00 %  IQ 0, !IQ 1           878.326                  
dlxtn_1    tt_150C_1v80 *  ``D``            964.589            964.589                        +0.00 %  IQ 1, !IQ 0           964.589                  
sdlclkp_1  tt_150C_1v80 *  ``!GATE&!SCE``   998.457            998.457                        +0.00 %  IQ 0, !IQ 1           998.457                  
sdlclkp_1  tt_150C_1v80 *  ``!GATE&SCE``    1097.571           1097.572                       -0.00 %  IQ 0, !IQ 1           1087.449                 
sdlclkp_1  tt_150C_1v80 *  ``GATE&!SCE``    1135.520           1135.520                       -0.00 %  IQ 0.5, !IQ 0.5       1130.458                 
sdlclkp_1  tt_150C_1v80 *  ``GATE&SCE``     951.110            951.110                        +0.00 %  IQ 0.5, !IQ 0.5       946.048                  
=========  ==============  ===============  =================  =============================  =======  ====================  =========================

Corners above 125 C lie beyond the models' qualified range, so their figures are extrapolated (marked ``*``).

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

Device table
------------

The device tables come from the ``gileak sweep`` stage of the clean-clone ``make check`` at commit
5d2839c on 2026-12-20 (8 cores shared with other work): five jobs, one model load each, 29 s for
special_nfet_01v8 and 170 to 212 s for each of the others, 226 s for the stage. The tables below are copies of
``build/report/devices_FLAVOUR.rst`` from that run, with every geometry of each flavour at the four
corners. Ioff is the drain terminal current at Vgs 0, Vds 1.8 V and Vsb 0. SS is the subthreshold
swing of id between Vgs 0 and 0.1 V at Vsb 0. Vth is the gate voltage at which id reaches 100 nA
times W/L, interpolated in log id between the two table points around it, and DIBL is its shift from
Vds 0.05 to 1.8 V over 1.75 V. GIDL is igidl at Vgs 0, Vds 1.8 V and Vsb 0. Voltages are magnitudes
for both types. Temperatures above 125 C are extrapolated (marked *).

sky130_fd_pr__nfet_01v8
~~~~~~~~~~~~~~~~~~~~~~~

======  ======  ====  =====  ==========  ==================  =================  ==============  =============  ===========  ==========
W (um)  L (um)  cell  T (C)  Ioff (A)    SS 0.05 V (mV/dec)  SS 1.8 V (mV/dec)  Vth 0.05 V (V)  Vth 1.8 V (V)  DIBL (mV/V)  GIDL (A)  
======  ======  ====  =====  ==========  ==================  =================  ==============  =============  ===========  ==========
0.42    0.15    yes   -40    1.0051e-14  63.43               66.47              0.7590          0.6677         52.20        0.0000e+00
0.42    0.15    yes   25     4.0213e-14  81.12               85.01              0.7012          0.6075         53.51        0.0000e+00
0.42    0.15    yes   125    9.7205e-12  108.44              113.67             0.6264          0.5206         60.43        0.0000e+00
0.42    0.15    yes   150 *  2.6874e-11  115.33              120.90             0.6090          0.4993         62.67        0.0000e+00
0.64    0.15    yes   -40    1.0275e-14  66.19               69.23              0.7470          0.6549         52.59        0.0000e+00
0.64    0.15    yes   25     1.1957e-13  84.66               88.55              0.6941          0.5984         54.72        0.0000e+00
0.64    0.15    yes   125    2.4231e-11  113.21              118.44             0.6264          0.5168         62.66        0.0000e+00
0.64    0.15    yes   150 *  6.2640e-11  120.41              125.99             0.6108          0.4968         65.12        0.0000e+00
0.65    0.15    yes   -40    1.0287e-14  66.24               69.28              0.7465          0.6545         52.55        0.0000e+00
0.65    0.15    yes   25     1.2319e-13  84.72               88.61              0.6938          0.5981         54.69        0.0000e+00
0.65    0.15    yes   125    2.4800e-11  113.29              118.52             0.6263          0.5167         62.64        0.0000e+00
0.65    0.15    yes   150 *  6.4005e-11  120.50              126.08             0.6107          0.4968         65.11        0.0000e+00
1       0.15    no    -40    1.0606e-14  67.27               70.32              0.7431          0.6528         51.60        0.0000e+00
1       0.15    no    25     2.1552e-13  86.04               89.94              0.6942          0.5995         54.08        0.0000e+00
1       0.15    no    125    3.8810e-11  115.05              120.28             0.6320          0.5229         62.33        0.0000e+00
1       0.15    no    150 *  9.7512e-11  122.37              127.94             0.6177          0.5042         64.86        0.0000e+00
0.42    0.18    no    -40    1.0004e-14  54.06               55.71              0.7334          0.6568         43.79        0.0000e+00
0.42    0.18    no    25     1.2820e-14  69.14               71.25              0.6744          0.5960         44.79        0.0000e+00
0.42    0.18    no    125    1.5654e-12  92.44               95.28              0.5988          0.5168         46.89        0.0000e+00
0.42    0.18    no    150 *  4.7423e-12  98.32               101.34             0.5821          0.4981         47.98        0.0000e+00
1       0.18    no    -40    1.0009e-14  55.59               57.24              0.7373          0.6620         42.99        0.0000e+00
1       0.18    no    25     1.9231e-14  71.10               73.21              0.6738          0.5981         43.26        0.0000e+00
1       0.18    no    125    5.3340e-12  95.07               97.90              0.5926          0.5130         45.50        0.0000e+00
1       0.18    no    150 *  1.6326e-11  101.12              104.14             0.5744          0.4927         46.66        0.0000e+00
0.42    0.25    no    -40    1.0830e-14  68.45               69.35              0.6536          0.6006         30.26        0.0000e+00
0.42    0.25    no    25     2.2373e-13  87.57               88.75              0.5996          0.5437         31.94        0.0000e+00
0.42    0.25    no    125    3.2307e-11  117.41              119.13             0.5258          0.4611         36.95        0.0000e+00
0.42    0.25    no    150 *  7.8219e-11  125.07              126.96             0.5083          0.4408         38.55        0.0000e+00
1       0.25    no    -40    1.0061e-14  63.16               63.61              0.7061          0.6588         27.05        0.0000e+00
1       0.25    no    25     4.0204e-14  80.78               81.36              0.6524          0.6040         27.61        0.0000e+00
1       0.25    no    125    8.8591e-12  108.07              108.85             0.5832          0.5280         31.55        0.0000e+00
1       0.25    no    150 *  2.4125e-11  114.98              115.81             0.5672          0.5095         32.97        0.0000e+00
0.42    0.5     no    -40    1.0367e-14  71.79               71.81              0.6438          0.6211         12.93        0.0000e+00
0.42    0.5     no    25     1.0569e-13  91.86               91.89              0.5917          0.5654         15.03        0.0000e+00
0.42    0.5     no    125    1.4406e-11  123.36              123.45             0.5191          0.4839         20.11        0.0000e+00
0.42    0.5     no    150 *  3.4769e-11  131.51              131.63             0.5019          0.4639         21.73        0.0000e+00
1       0.5     no    -40    1.0384e-14  69.07               69.09              0.6502          0.6284         12.47        0.0000e+00
1       0.5     no    25     1.1691e-13  88.37               88.39              0.6013          0.5761         14.38        0.0000e+00
1       0.5     no    125    1.7357e-11  118.48              118.55             0.5352          0.5016         19.23        0.0000e+00
1       0.5     no    150 *  4.2561e-11  126.20              126.29             0.5198          0.4834         20.77        0.0000e+00
0.42    1       no    -40    1.0372e-14  70.29               70.29              0.6078          0.5859         12.54        0.0000e+00
0.42    1       no    25     9.6770e-14  89.96               89.96              0.5560          0.5301         14.78        0.0000e+00
0.42    1       no    125    1.2357e-11  120.97              120.97             0.4810          0.4454         20.34        0.0000e+00
0.42    1       no    150 *  2.9788e-11  129.04              129.03             0.4627          0.4240         22.11        0.0000e+00
1       1       no    -40    1.0072e-14  60.54               60.54              0.6169          0.5937         13.28        0.0000e+00
1       1       no    25     3.8847e-14  77.46               77.46              0.5605          0.5351         14.49        0.0000e+00
1       1       no    125    6.9108e-12  103.89              103.89             0.4875          0.4548         18.68        0.0000e+00
1       1       no    150 *  1.8176e-11  110.67              110.67             0.4706          0.4354         20.11        0.0000e+00
======  ======  ====  =====  ==========  ==================  =================  ==============  =============  ===========  ==========

sky130_fd_pr__pfet_01v8
~~~~~~~~~~~~~~~~~~~~~~~

======  ======  ====  =====  ==========  ==================  =================  ==============  =============  ===========  ==========
W (um)  L (um)  cell  T (C)  Ioff (A)    SS 0.05 V (mV/dec)  SS 1.8 V (mV/dec)  Vth 0.05 V (V)  Vth 1.8 V (V)  DIBL (mV/V)  GIDL (A)  
======  ======  ====  =====  ==========  ==================  =================  ==============  =============  ===========  ==========
0.42    0.15    no    -40    1.1773e-12  69.97               71.40              0.8828          0.7778         60.05        1.1507e-12
0.42    0.15    no    25     1.2633e-11  95.92               102.23             0.7446          0.6246         68.57        1.1507e-12
0.42    0.15    no    125    2.7968e-09  156.91              170.53             0.5366          0.3899         83.83        1.1506e-12
0.42    0.15    no    150 *  6.8952e-09  174.85              188.18             0.4860          0.3322         87.87        1.1506e-12
1       0.15    no    -40    2.3274e-12  67.53               86.15              0.9189          0.6816         135.62       1.3464e-12
1       0.15    no    25     2.8024e-10  92.70               138.77             0.7663          0.5200         140.73       1.3464e-12
1       0.15    no    125    2.8720e-08  160.29              199.57             0.5390          0.2725         152.27       1.3464e-12
1       0.15    no    150 *  6.5032e-08  180.39              207.84             0.4840          0.2113         155.84       1.3463e-12
0.42    0.18    no    -40    2.8483e-12  65.17               65.86              0.9189          0.8280         51.92        2.8373e-12
0.42    0.18    no    25     4.3703e-12  87.01               91.51              0.7815          0.6786         58.78        2.8373e-12
0.42    0.18    no    125    8.0865e-10  140.42              154.33             0.5734          0.4473         72.01        2.8373e-12
0.42    0.18    no    150 *  2.2503e-09  157.59              172.02             0.5224          0.3899         75.73        2.8373e-12
1       0.18    no    -40    1.5463e-13  63.88               64.62              0.9482          0.8288         68.21        1.4317e-13
1       0.18    no    25     3.0573e-12  83.96               89.71              0.8083          0.6782         74.33        1.4317e-13
1       0.18    no    125    1.8311e-09  132.27              153.33             0.5962          0.4453         86.21        1.4317e-13
1       0.18    no    150 *  5.2116e-09  148.74              171.24             0.5442          0.3875         89.56        1.4317e-13
0.42    0.25    no    -40    2.8474e-12  64.83               64.91              0.9744          0.9169         32.85        2.8373e-12
0.42    0.25    no    25     2.9441e-12  84.60               85.42              0.8350          0.7663         39.23        2.8373e-12
0.42    0.25    no    125    1.2855e-10  128.93              133.51             0.6235          0.5332         51.59        2.8373e-12
0.42    0.25    no    150 *  4.1904e-10  143.99              149.49             0.5717          0.4753         55.05        2.8373e-12
1       0.25    no    -40    2.8464e-14  60.31               60.31              0.9828          0.9172         37.47        1.8462e-14
1       0.25    no    25     3.1863e-14  77.21               77.22              0.8645          0.7853         45.23        1.8462e-14
1       0.25    no    125    1.1897e-11  104.70              104.77             0.6818          0.5828         56.55        1.8462e-14
1       0.25    no    150 *  5.0031e-11  112.37              112.48             0.6367          0.5336         58.95        1.8462e-14
0.42    0.5     no    -40    4.1781e-13  61.25               61.25              1.0061          0.9818         13.85        4.0781e-13
0.42    0.5     no    25     4.1795e-13  78.37               78.37              0.8845          0.8518         18.66        4.0781e-13
0.42    0.5     no    125    1.0853e-12  105.65              105.68             0.6976          0.6503         27.02        4.0781e-13
0.42    0.5     no    150 *  3.4107e-12  113.00              113.06             0.6518          0.6010         29.05        4.0781e-13
1       0.5     no    -40    5.6380e-13  60.44               60.44              1.0481          1.0262         12.53        5.5380e-13
1       0.5     no    25     5.6382e-13  77.30               77.30              0.9289          0.8990         17.07        5.5380e-13
1       0.5     no    125    7.8853e-13  103.51              103.52             0.7477          0.7048         24.52        5.5380e-13
1       0.5     no    150 *  1.7127e-12  110.26              110.28             0.7038          0.6577         26.30        5.5380e-13
0.42    1       no    -40    9.0904e-13  58.61               58.61              1.0318          1.0172         8.35         8.9904e-13
0.42    1       no    25     9.0906e-13  74.99               74.99              0.9160          0.8936         12.80        8.9904e-13
0.42    1       no    125    1.0157e-12  100.97              100.98             0.7381          0.7005         21.49        8.9904e-13
0.42    1       no    150 *  1.4186e-12  107.93              107.93             0.6944          0.6526         23.84        8.9904e-13
1       1       no    -40    1.5637e-13  59.86               59.86              1.0742          1.0603         7.99         1.4637e-13
1       1       no    25     1.5637e-13  76.55               76.55              0.9576          0.9352         12.79        1.4637e-13
1       1       no    125    1.9568e-13  102.40              102.40             0.7844          0.7469         21.44        1.4637e-13
1       1       no    150 *  3.6733e-13  109.00              109.00             0.7431          0.7017         23.64        1.4637e-13
======  ======  ====  =====  ==========  ==================  =================  ==============  =============  ===========  ==========

sky130_fd_pr__nfet_01v8_lvt
~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ======  ====  =====  ==========  ==================  =================  ==============  =============  ===========  ==========
W (um)  L (um)  cell  T (C)  Ioff (A)    SS 0.05 V (mV/dec)  SS 1.8 V (mV/dec)  Vth 0.05 V (V)  Vth 1.8 V (V)  DIBL (mV/V)  GIDL (A)  
======  ======  ====  =====  ==========  ==================  =================  ==============  =============  ===========  ==========
0.42    0.15    no    -40    1.3753e-14  72.22               72.41              0.6649          0.5829         46.83        0.0000e+00
0.42    0.15    no    25     8.3979e-13  92.40               92.66              0.6178          0.5280         51.34        0.0000e+00
0.42    0.15    no    125    1.0226e-10  124.01              124.65             0.5523          0.4471         60.12        0.0000e+00
0.42    0.15    no    150 *  2.3590e-10  132.19              133.02             0.5372          0.4276         62.68        0.0000e+00
1       0.15    no    -40    2.5504e-14  70.77               70.95              0.6599          0.5571         58.75        0.0000e+00
1       0.15    no    25     2.9045e-12  90.53               90.81              0.6113          0.5026         62.14        0.0000e+00
1       0.15    no    125    3.1215e-10  121.36              122.16             0.5444          0.4228         69.49        0.0000e+00
1       0.15    no    150 *  7.0609e-10  129.27              130.32             0.5288          0.4034         71.69        0.0000e+00
0.42    0.18    no    -40    1.1718e-14  66.58               66.70              0.6412          0.5606         46.03        0.0000e+00
0.42    0.18    no    25     4.1276e-13  85.18               85.35              0.5945          0.5089         48.93        0.0000e+00
0.42    0.18    no    125    5.3801e-11  114.15              114.58             0.5316          0.4338         55.87        0.0000e+00
0.42    0.18    no    150 *  1.2664e-10  121.56              122.12             0.5171          0.4156         57.99        0.0000e+00
1       0.18    no    -40    1.5443e-14  69.72               69.84              0.6459          0.5722         42.12        0.0000e+00
1       0.18    no    25     1.2937e-12  89.20               89.37              0.5995          0.5190         46.00        0.0000e+00
1       0.18    no    125    1.6777e-10  119.67              120.13             0.5353          0.4410         53.89        0.0000e+00
1       0.18    no    150 *  3.9127e-10  127.54              128.14             0.5205          0.4221         56.21        0.0000e+00
0.42    0.25    no    -40    1.1269e-14  62.95               63.00              0.5816          0.5342         27.10        0.0000e+00
0.42    0.25    no    25     3.1969e-13  80.55               80.63              0.5329          0.4819         29.13        0.0000e+00
0.42    0.25    no    125    4.3188e-11  108.18              108.36             0.4681          0.4071         34.86        0.0000e+00
0.42    0.25    no    150 *  1.0265e-10  115.31              115.55             0.4531          0.3889         36.69        0.0000e+00
1       0.25    no    -40    1.1439e-14  65.13               65.19              0.6065          0.5680         22.03        0.0000e+00
1       0.25    no    25     4.2640e-13  83.33               83.40              0.5590          0.5158         24.69        0.0000e+00
1       0.25    no    125    6.8489e-11  111.82              111.91             0.4930          0.4389         30.94        0.0000e+00
1       0.25    no    150 *  1.6807e-10  119.16              119.26             0.4773          0.4198         32.82        0.0000e+00
0.42    0.5     no    -40    1.1220e-14  58.70               58.71              0.5215          0.4904         17.78        0.0000e+00
0.42    0.5     no    25     2.8356e-13  75.18               75.19              0.4694          0.4366         18.75        0.0000e+00
0.42    0.5     no    125    3.5977e-11  101.38              101.41             0.4005          0.3608         22.68        0.0000e+00
0.42    0.5     no    150 *  8.4846e-11  108.26              108.29             0.3844          0.3424         24.03        0.0000e+00
1       0.5     no    -40    1.2847e-14  63.23               63.24              0.5447          0.5205         13.82        0.0000e+00
1       0.5     no    25     6.1886e-13  80.95               80.96              0.4942          0.4672         15.44        0.0000e+00
1       0.5     no    125    7.6707e-11  109.02              109.04             0.4258          0.3903         20.28        0.0000e+00
1       0.5     no    150 *  1.7964e-10  116.37              116.38             0.4097          0.3715         21.84        0.0000e+00
0.42    1       no    -40    1.0946e-14  56.74               56.74              0.4974          0.4690         16.21        0.0000e+00
0.42    1       no    25     2.0879e-13  72.71               72.71              0.4435          0.4140         16.81        0.0000e+00
0.42    1       no    125    2.4847e-11  98.35               98.36              0.3720          0.3373         19.85        0.0000e+00
0.42    1       no    150 *  5.8138e-11  105.14              105.16             0.3553          0.3186         20.96        0.0000e+00
1       1       no    -40    1.2382e-14  60.39               60.39              0.5140          0.4829         17.79        0.0000e+00
1       1       no    25     5.0031e-13  77.34               77.34              0.4637          0.4304         19.04        0.0000e+00
1       1       no    125    5.9524e-11  104.36              104.37             0.3944          0.3540         23.13        0.0000e+00
1       1       no    150 *  1.3843e-10  111.49              111.50             0.3779          0.3351         24.47        0.0000e+00
======  ======  ====  =====  ==========  ==================  =================  ==============  =============  ===========  ==========

sky130_fd_pr__pfet_01v8_hvt
~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ======  ====  =====  ==========  ==================  =================  ==============  =============  ===========  ==========
W (um)  L (um)  cell  T (C)  Ioff (A)    SS 0.05 V (mV/dec)  SS 1.8 V (mV/dec)  Vth 0.05 V (V)  Vth 1.8 V (V)  DIBL (mV/V)  GIDL (A)  
======  ======  ====  =====  ==========  ==================  =================  ==============  =============  ===========  ==========
0.42    0.15    yes   -40    2.2586e-12  60.62               60.62              0.9840          0.9110         41.72        2.2486e-12
0.42    0.15    yes   25     2.2610e-12  77.58               77.61              0.8697          0.7825         49.83        2.2486e-12
0.42    0.15    yes   125    1.0270e-11  105.06              105.52             0.6975          0.5869         63.18        2.2486e-12
0.42    0.15    yes   150 *  3.5650e-11  112.73              113.47             0.6557          0.5395         66.43        2.2486e-12
0.64    0.15    yes   -40    1.4382e-12  60.62               60.62              0.9961          0.9027         53.36        1.4282e-12
0.64    0.15    yes   25     1.4442e-12  77.58               77.61              0.8681          0.7588         62.44        1.4282e-12
0.64    0.15    yes   125    3.0829e-11  105.52              106.12             0.6776          0.5431         76.88        1.4282e-12
0.64    0.15    yes   150 *  1.3107e-10  113.69              114.69             0.6317          0.4910         80.40        1.4282e-12
0.75    0.15    yes   -40    1.4584e-12  60.62               60.62              1.0079          0.9071         57.60        1.4484e-12
0.75    0.15    yes   25     1.4641e-12  77.57               77.59              0.8777          0.7605         66.97        1.4484e-12
0.75    0.15    yes   125    3.3434e-11  105.29              105.83             0.6843          0.5422         81.19        1.4484e-12
0.75    0.15    yes   150 *  1.4577e-10  113.32              114.23             0.6377          0.4897         84.56        1.4484e-12
0.84    0.15    yes   -40    1.4761e-12  60.62               60.62              1.0170          0.9118         60.08        1.4661e-12
0.84    0.15    yes   25     1.4813e-12  77.56               77.58              0.8853          0.7635         69.61        1.4661e-12
0.84    0.15    yes   125    3.4245e-11  105.14              105.62             0.6899          0.5435         83.66        1.4661e-12
0.84    0.15    yes   150 *  1.5192e-10  113.06              113.90             0.6429          0.4907         86.96        1.4661e-12
1       0.15    yes   -40    1.5091e-12  60.62               60.62              1.0307          0.9202         63.14        1.4991e-12
1       0.15    yes   25     1.5137e-12  77.55               77.57              0.8971          0.7695         72.92        1.4991e-12
1       0.15    yes   125    3.4646e-11  104.92              105.34             0.6990          0.5472         86.78        1.4991e-12
1       0.15    yes   150 *  1.5760e-10  112.69              113.44             0.6514          0.4941         89.93        1.4991e-12
0.42    0.18    no    -40    1.8089e-12  60.62               60.62              0.9884          0.9340         31.09        1.7989e-12
0.42    0.18    no    25     1.8097e-12  77.56               77.57              0.8778          0.8105         38.49        1.7989e-12
0.42    0.18    no    125    4.7502e-12  104.72              104.90             0.7164          0.6255         51.94        1.7989e-12
0.42    0.18    no    150 *  1.4261e-11  112.17              112.46             0.6780          0.5809         55.51        1.7989e-12
1       0.18    no    -40    3.3884e-13  59.47               59.47              1.0254          0.9515         42.20        3.2884e-13
1       0.18    no    25     3.3967e-13  76.08               76.08              0.9104          0.8216         50.75        3.2884e-13
1       0.18    no    125    5.2670e-12  102.47              102.48             0.7376          0.6265         63.47        3.2884e-13
1       0.18    no    150 *  2.2987e-11  109.61              109.63             0.6956          0.5795         66.34        3.2884e-13
0.42    0.25    no    -40    1.8089e-12  60.62               60.62              1.0274          0.9872         22.97        1.7989e-12
0.42    0.25    no    25     1.8090e-12  77.54               77.54              0.9124          0.8611         29.31        1.7989e-12
0.42    0.25    no    125    2.4575e-12  104.20              104.22             0.7443          0.6729         40.79        1.7989e-12
0.42    0.25    no    150 *  4.8023e-12  111.29              111.32             0.7044          0.6277         43.82        1.7989e-12
1       0.25    no    -40    3.0960e-14  64.42               64.42              1.0736          1.0183         31.56        2.0958e-14
1       0.25    no    25     3.1030e-14  82.38               82.38              0.9584          0.8925         37.65        2.0958e-14
1       0.25    no    125    5.1080e-13  110.16              110.17             0.7942          0.7145         45.58        2.0958e-14
1       0.25    no    150 *  2.3141e-12  117.23              117.23             0.7559          0.6725         47.66        2.0958e-14
0.42    0.5     no    -40    6.2451e-13  70.59               70.59              1.0801          1.0554         14.10        6.1451e-13
0.42    0.5     no    25     6.2453e-13  90.28               90.28              0.9685          0.9368         18.09        6.1451e-13
0.42    0.5     no    125    7.0949e-13  120.68              120.70             0.8140          0.7705         24.87        6.1451e-13
0.42    0.5     no    150 *  9.9837e-13  128.38              128.40             0.7777          0.7308         26.75        6.1451e-13
1       0.5     no    -40    2.9186e-13  61.28               61.28              1.1299          1.1064         13.44        2.8186e-13
1       0.5     no    25     2.9186e-13  78.37               78.37              1.0105          0.9792         17.87        2.8186e-13
1       0.5     no    125    3.1543e-13  104.72              104.73             0.8383          0.7935         25.62        2.8186e-13
1       0.5     no    150 *  4.2999e-13  111.37              111.38             0.7974          0.7490         27.64        2.8186e-13
0.42    1       no    -40    6.8237e-13  66.56               66.56              1.0965          1.0822         8.12         6.7237e-13
0.42    1       no    25     6.8237e-13  85.12               85.12              0.9900          0.9691         11.96        6.7237e-13
0.42    1       no    125    6.9187e-13  113.74              113.74             0.8406          0.8088         18.17        6.7237e-13
0.42    1       no    150 *  7.2753e-13  120.95              120.95             0.8058          0.7710         19.89        6.7237e-13
1       1       no    -40    7.5363e-13  60.51               60.51              1.1405          1.1262         8.22         7.4362e-13
1       1       no    25     7.5363e-13  77.38               77.38              1.0318          1.0102         12.33        7.4362e-13
1       1       no    125    7.5673e-13  103.36              103.36             0.8740          0.8406         19.12        7.4362e-13
1       1       no    150 *  7.7195e-13  109.89              109.89             0.8368          0.8002         20.93        7.4362e-13
======  ======  ====  =====  ==========  ==================  =================  ==============  =============  ===========  ==========

sky130_fd_pr__special_nfet_01v8
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ======  ====  =====  ==========  ==================  =================  ==============  =============  ===========  ==========
W (um)  L (um)  cell  T (C)  Ioff (A)    SS 0.05 V (mV/dec)  SS 1.8 V (mV/dec)  Vth 0.05 V (V)  Vth 1.8 V (V)  DIBL (mV/V)  GIDL (A)  
======  ======  ====  =====  ==========  ==================  =================  ==============  =============  ===========  ==========
0.36    0.15    yes   -40    1.0071e-14  61.76               64.80              0.7277          0.6379         51.31        0.0000e+00
0.36    0.15    yes   25     5.0637e-14  78.99               82.88              0.6672          0.5759         52.18        0.0000e+00
0.36    0.15    yes   125    1.2834e-11  105.62              110.85             0.5885          0.4861         58.49        0.0000e+00
0.36    0.15    yes   150 *  3.5391e-11  112.35              117.92             0.5701          0.4641         60.60        0.0000e+00
======  ======  ====  =====  ==========  ==================  =================  ==============  =============  ===========  ==========

Per-state leakage and pin capacitance
-------------------------------------

These tables hold the figures of the kit's netlists as they stand, which give no source or drain
areas and no wiring, so neither the leakage of the drawn junctions nor wiring and diffusion
capacitance is in them. VPB carries almost all of the leakage at -40 and 25 C, because the
pfet_01v8_hvt devices draw pA of GIDL into the n-well. VPWR grows by three to four decades between
25 and 150 C as subthreshold channel current takes over, and at 150 C it is 97 % or more of the
total (VPB is 89 % or more at 25 C). The last leakage column is the shipped figure of the same
state, for reference. The three cells that are left out are listed too, because their measurement is
complete.


sky130_fd_sc_hd__dfrtp_1
------------------------

Leakage power per state in pW, from VPWR and from VPB.

======================  =======================  =======================  =======================  =========================  ================
State (when)            tt_n40C_1v80 VPWR / VPB  tt_025C_1v80 VPWR / VPB  tt_125C_1v80 VPWR / VPB  tt_150C_1v80 * VPWR / VPB  kit tt_025C_1v80
======================  =======================  =======================  =======================  =========================  ================
``!CLK&!D&!RESET_B``    0.108 / 16.174           0.294 / 16.285           222.036 / 16.519         942.984 / 16.523           13.759          
``!CLK&!D&RESET_B&!Q``  0.108 / 16.174           0.327 / 16.285           238.484 / 16.519         988.272 / 16.523           14.134          
``!CLK&!D&RESET_B&Q``   0.181 / 17.443           0.664 / 17.443           274.112 / 17.444         1005.630 / 17.447          7.257           
``!CLK&D&!RESET_B``     0.073 / 17.618           0.453 / 17.729           254.389 / 17.963         977.258 / 17.967           14.083          
``!CLK&D&RESET_B&!Q``   0.073 / 17.618           0.482 / 17.733           261.379 / 17.992         985.329 / 17.994           14.250          
``!CLK&D&RESET_B&Q``    0.145 / 18.887           0.664 / 18.890           221.996 / 18.916         755.109 / 18.916           5.715           
``CLK&!D&!RESET_B``     0.144 / 12.065           0.322 / 12.068           214.499 / 12.089         910.777 / 12.092           13.612          
``CLK&!D&RESET_B&!Q``   0.144 / 12.065           0.377 / 12.068           241.914 / 12.089         986.004 / 12.092           14.411          
``CLK&!D&RESET_B&Q``    0.145 / 14.904           0.781 / 15.094           268.952 / 15.451         910.404 / 15.444           6.513           
``CLK&D&!RESET_B``      0.108 / 20.195           0.313 / 20.199           248.910 / 20.220         1046.285 / 20.223          14.665          
``CLK&D&RESET_B&!Q``    0.108 / 20.195           0.368 / 20.199           276.325 / 20.221         1121.514 / 20.223          15.463          
``CLK&D&RESET_B&Q``     0.109 / 23.034           0.617 / 23.225           228.353 / 23.582         798.328 / 23.575           5.965           
======================  =======================  =======================  =======================  =========================  ================

Corners above 125 C lie beyond the models' qualified range, so their figures are extrapolated (marked ``*``).

Pin capacitance in fF, the largest over the states whose edge changes no output.

=======  ========================  ========================  ========================  ==========================
Pin      tt_n40C_1v80 rise / fall  tt_025C_1v80 rise / fall  tt_125C_1v80 rise / fall  tt_150C_1v80 * rise / fall
=======  ========================  ========================  ========================  ==========================
CLK      1.201 / 1.024             1.228 / 1.060             1.259 / 1.127             1.265 / 1.144             
D        0.938 / 0.888             0.971 / 0.908             1.011 / 0.946             1.018 / 0.956             
RESET_B  1.827 / 1.786             1.865 / 1.840             1.923 / 1.933             1.937 / 1.956             
=======  ========================  ========================  ========================  ==========================

Corners above 125 C lie beyond the models' qualified range, so their figures are extrapolated (marked ``*``).

sky130_fd_sc_hd__dlclkp_4
-------------------------

Leakage power per state in pW, from VPWR and from VPB.

===================  =======================  =======================  =======================  =========================  ================
State (when)         tt_n40C_1v80 VPWR / VPB  tt_025C_1v80 VPWR / VPB  tt_125C_1v80 VPWR / VPB  tt_150C_1v80 * VPWR / VPB  kit tt_025C_1v80
===================  =======================  =======================  =======================  =========================  ================
``!CLK&!GATE``       0.109 / 16.171           0.320 / 16.171           390.311 / 16.174         1747.332 / 16.180          8.986           
``!CLK&GATE``        0.091 / 17.591           0.554 / 17.671           434.860 / 17.756         1815.863 / 17.753          8.640           
``CLK&!GATE&!GCLK``  0.109 / 16.172           0.483 / 16.171           429.460 / 16.174         1847.193 / 16.180          9.282           
``CLK&!GATE&GCLK``   0.111 / 12.168           1.216 / 12.278           439.601 / 12.513         1531.417 / 12.517          6.739           
``CLK&GATE&!GCLK``   0.109 / 16.171           0.532 / 16.171           450.422 / 16.173         1904.516 / 16.180          9.642           
``CLK&GATE&GCLK``    0.111 / 12.167           1.212 / 12.281           431.945 / 12.529         1501.582 / 12.532          6.492           
===================  =======================  =======================  =======================  =========================  ================

Corners above 125 C lie beyond the models' qualified range, so their figures are extrapolated (marked ``*``).

Pin capacitance in fF, the largest over the states whose edge changes no output.

====  ========================  ========================  ========================  ==========================
Pin   tt_n40C_1v80 rise / fall  tt_025C_1v80 rise / fall  tt_125C_1v80 rise / fall  tt_150C_1v80 * rise / fall
====  ========================  ========================  ========================  ==========================
CLK   3.048 / 2.613             3.124 / 2.717             3.207 / 2.913             3.225 / 2.963             
GATE  1.145 / 1.010             1.183 / 1.043             1.226 / 1.109             1.235 / 1.129             
====  ========================  ========================  ========================  ==========================

Corners above 125 C lie beyond the models' qualified range, so their figures are extrapolated (marked ``*``).

sky130_fd_sc_hd__dlxtn_1
------------------------

Leakage power per state in pW, from VPWR and from VPB.

================  =======================  =======================  =======================  =========================  ================
State (when)      tt_n40C_1v80 VPWR / VPB  tt_025C_1v80 VPWR / VPB  tt_125C_1v80 VPWR / VPB  tt_150C_1v80 * VPWR / VPB  kit tt_025C_1v80
================  =======================  =======================  =======================  =========================  ================
``!D&!GATE_N``    0.055 / 9.442            0.393 / 9.521            237.921 / 9.606          929.086 / 9.599            7.624           
``!D&GATE_N&!Q``  0.055 / 9.450            0.389 / 9.565            211.235 / 9.812          808.153 / 9.814            7.545           
``!D&GATE_N&Q``   0.127 / 5.305            0.572 / 5.304            229.336 / 5.306          829.055 / 5.307            7.604           
``D&!GATE_N``     0.109 / 7.894            0.461 / 7.893            243.780 / 7.895          956.692 / 7.897            8.532           
``D&GATE_N&!Q``   0.037 / 12.039           0.331 / 12.151           254.297 / 12.385         1022.947 / 12.389          9.004           
``D&GATE_N&Q``    0.109 / 7.894            0.461 / 7.893            243.780 / 7.895          956.692 / 7.897            8.438           
================  =======================  =======================  =======================  =========================  ================

Corners above 125 C lie beyond the models' qualified range, so their figures are extrapolated (marked ``*``).

Pin capacitance in fF, the largest over the states whose edge changes no output.

======  ========================  ========================  ========================  ==========================
Pin     tt_n40C_1v80 rise / fall  tt_025C_1v80 rise / fall  tt_125C_1v80 rise / fall  tt_150C_1v80 * rise / fall
======  ========================  ========================  ========================  ==========================
D       1.197 / 1.022             1.235 / 1.059             1.273 / 1.129             1.281 / 1.147             
GATE_N  1.198 / 1.024             1.230 / 1.060             1.265 / 1.128             1.273 / 1.145             
======  ========================  ========================  ========================  ==========================

Corners above 125 C lie beyond the models' qualified range, so their figures are extrapolated (marked ``*``).

sky130_fd_sc_hd__edfxtp_1
-------------------------

Leakage power per state in pW, from VPWR and from VPB.

==================  =======================  =======================  =======================  =========================  ================
State (when)        tt_n40C_1v80 VPWR / VPB  tt_025C_1v80 VPWR / VPB  tt_125C_1v80 VPWR / VPB  tt_150C_1v80 * VPWR / VPB  kit tt_025C_1v80
==================  =======================  =======================  =======================  =========================  ================
``!CLK&!D&!DE&!Q``  0.199 / 10.521           0.512 / 10.520           295.942 / 10.522         1210.611 / 10.526          11.449          
``!CLK&!D&!DE&Q``   0.091 / 13.500           0.687 / 13.718           309.753 / 14.116         1117.272 / 14.115          6.793           
``!CLK&!D&DE&!Q``   0.181 / 13.110           0.450 / 13.109           331.349 / 13.112         1395.571 / 13.116          12.152          
``!CLK&!D&DE&Q``    0.181 / 11.950           0.650 / 12.060           303.158 / 12.295         1143.290 / 12.299          6.992           
``!CLK&D&!DE&!Q``   0.235 / 10.521           0.566 / 10.520           307.646 / 10.522         1242.786 / 10.526          11.664          
``!CLK&D&!DE&Q``    0.091 / 16.014           0.679 / 16.139           276.847 / 16.432         973.575 / 16.435           5.466           
``!CLK&D&DE&!Q``    0.109 / 17.249           0.533 / 17.352           416.639 / 17.497         1687.478 / 17.500          14.400          
``!CLK&D&DE&Q``     0.073 / 18.603           0.618 / 18.727           312.254 / 19.021         1158.533 / 19.025          7.869           
``CLK&!D&!DE&!Q``   0.235 / 10.521           0.565 / 10.520           307.852 / 10.522         1243.323 / 10.526          11.827          
``CLK&!D&!DE&Q``    0.091 / 17.610           0.690 / 17.935           318.238 / 18.546         1152.264 / 18.548          6.978           
``CLK&!D&DE&!Q``    0.217 / 13.109           0.503 / 13.108           343.259 / 13.111         1428.282 / 13.116          12.530          
``CLK&!D&DE&Q``     0.164 / 13.469           0.872 / 13.695           326.228 / 14.182         1121.827 / 14.188          7.189           
``CLK&D&!DE&!Q``    0.271 / 10.521           0.619 / 10.520           319.556 / 10.522         1275.496 / 10.526          12.042          
``CLK&D&!DE&Q``     0.091 / 20.124           0.683 / 20.356           285.326 / 20.862         1008.544 / 20.866          5.651           
``CLK&D&DE&!Q``     0.163 / 19.838           0.469 / 19.938           457.389 / 20.064         1923.432 / 20.068          15.537          
``CLK&D&DE&Q``      0.073 / 22.713           0.621 / 22.945           320.733 / 23.452         1193.588 / 23.456          8.055           
==================  =======================  =======================  =======================  =========================  ================

Corners above 125 C lie beyond the models' qualified range, so their figures are extrapolated (marked ``*``).

Pin capacitance in fF, the largest over the states whose edge changes no output.

===  ========================  ========================  ========================  ==========================
Pin  tt_n40C_1v80 rise / fall  tt_025C_1v80 rise / fall  tt_125C_1v80 rise / fall  tt_150C_1v80 * rise / fall
===  ========================  ========================  ========================  ==========================
CLK  1.200 / 1.025             1.228 / 1.060             1.260 / 1.127             1.267 / 1.144             
D    1.179 / 1.012             1.194 / 1.040             1.213 / 1.090             1.217 / 1.104             
DE   2.392 / 2.051             2.466 / 2.133             2.547 / 2.284             2.563 / 2.322             
===  ========================  ========================  ========================  ==========================

Corners above 125 C lie beyond the models' qualified range, so their figures are extrapolated (marked ``*``).

sky130_fd_sc_hd__sdfxtp_2
-------------------------

Leakage power per state in pW, from VPWR and from VPB.

========================  =======================  =======================  =======================  =========================  ================
State (when)              tt_n40C_1v80 VPWR / VPB  tt_025C_1v80 VPWR / VPB  tt_125C_1v80 VPWR / VPB  tt_150C_1v80 * VPWR / VPB  kit tt_025C_1v80
========================  =======================  =======================  =======================  =========================  ================
``!CLK&!D&!SCD&!SCE&!Q``  0.145 / 18.859           0.597 / 18.970           343.421 / 19.205         1379.594 / 19.211          8.761           
``!CLK&!D&!SCD&!SCE&Q``   0.236 / 11.998           0.998 / 11.997           367.703 / 11.998         1325.123 / 12.002          8.616           
``!CLK&!D&!SCD&SCE&!Q``   0.163 / 21.447           0.557 / 21.558           375.111 / 21.794         1554.543 / 21.801          9.495           
``!CLK&!D&!SCD&SCE&Q``    0.254 / 14.586           0.958 / 14.585           399.393 / 14.587         1500.073 / 14.592          9.349           
``!CLK&!D&SCD&!SCE&!Q``   0.145 / 18.858           0.630 / 18.969           358.841 / 19.205         1421.778 / 19.210          9.248           
``!CLK&!D&SCD&!SCE&Q``    0.236 / 11.997           1.031 / 11.997           383.124 / 11.999         1367.307 / 12.002          9.102           
``!CLK&!D&SCD&SCE&!Q``    0.073 / 19.008           0.662 / 19.322           471.086 / 19.824         1882.226 / 19.825          11.165          
``!CLK&!D&SCD&SCE&Q``     0.164 / 12.146           0.908 / 12.349           420.363 / 12.618         1580.184 / 12.616          9.606           
``!CLK&D&!SCD&!SCE&!Q``   0.091 / 21.446           0.729 / 21.561           454.861 / 21.816         1778.700 / 21.823          10.072          
``!CLK&D&!SCD&!SCE&Q``    0.182 / 14.585           0.975 / 14.587           404.137 / 14.610         1476.658 / 14.614          8.513           
``!CLK&D&!SCD&SCE&!Q``    0.199 / 21.447           0.612 / 21.558           386.815 / 21.793         1586.718 / 21.801          9.869           
``!CLK&D&!SCD&SCE&Q``     0.290 / 14.587           1.012 / 14.586           411.097 / 14.588         1532.247 / 14.592          9.723           
``!CLK&D&SCD&!SCE&!Q``    0.091 / 21.448           0.719 / 21.570           412.358 / 21.843         1594.263 / 21.848          9.615           
``!CLK&D&SCD&!SCE&Q``     0.182 / 14.586           0.965 / 14.596           361.635 / 14.636         1292.221 / 14.639          8.056           
``!CLK&D&SCD&SCE&!Q``     0.073 / 21.522           0.654 / 21.744           438.174 / 22.142         1738.506 / 22.145          10.822          
``!CLK&D&SCD&SCE&Q``      0.164 / 14.661           0.900 / 14.772           387.451 / 14.935         1436.464 / 14.936          9.264           
``CLK&!D&!SCD&!SCE&!Q``   0.181 / 14.749           0.647 / 14.752           346.846 / 14.774         1377.310 / 14.778          8.856           
``CLK&!D&!SCD&!SCE&Q``    0.200 / 9.452            1.111 / 9.563            351.997 / 9.798          1190.637 / 9.801           8.840           
``CLK&!D&!SCD&SCE&!Q``    0.199 / 17.339           0.607 / 17.342           378.536 / 17.363         1552.260 / 17.369          9.589           
``CLK&!D&!SCD&SCE&Q``     0.218 / 12.041           1.071 / 12.152           383.687 / 12.387         1365.587 / 12.391          9.573           
``CLK&!D&SCD&!SCE&!Q``    0.181 / 14.750           0.680 / 14.753           362.266 / 14.774         1419.493 / 14.779          9.343           
``CLK&!D&SCD&!SCE&Q``     0.200 / 9.452            1.144 / 9.563            367.417 / 9.798          1232.819 / 9.800           9.326           
``CLK&!D&SCD&SCE&!Q``     0.109 / 21.553           0.548 / 21.756           486.792 / 22.025         2016.705 / 22.026          11.314          
``CLK&!D&SCD&SCE&Q``      0.128 / 16.256           0.858 / 16.567           416.933 / 17.049         1582.449 / 17.048          9.510           
``CLK&D&!SCD&!SCE&!Q``    0.127 / 23.992           0.616 / 23.995           470.566 / 24.018         1913.177 / 24.024          10.221          
``CLK&D&!SCD&!SCE&Q``     0.146 / 18.696           0.925 / 18.806           400.707 / 19.041         1478.915 / 19.045          8.417           
``CLK&D&!SCD&SCE&!Q``     0.235 / 17.337           0.661 / 17.340           390.240 / 17.363         1584.434 / 17.368          9.963           
``CLK&D&!SCD&SCE&Q``      0.254 / 12.041           1.126 / 12.152           395.390 / 12.386         1397.752 / 12.390          9.947           
``CLK&D&SCD&!SCE&!Q``     0.127 / 23.993           0.605 / 24.002           428.064 / 24.043         1728.742 / 24.049          9.765           
``CLK&D&SCD&!SCE&Q``      0.146 / 18.695           0.915 / 18.813           358.204 / 19.066         1294.479 / 19.070          7.961           
``CLK&D&SCD&SCE&!Q``      0.109 / 24.067           0.541 / 24.177           453.880 / 24.342         1872.983 / 24.345          10.972          
``CLK&D&SCD&SCE&Q``       0.128 / 18.769           0.850 / 18.987           384.020 / 19.364         1438.723 / 19.366          9.168           
========================  =======================  =======================  =======================  =========================  ================

Corners above 125 C lie beyond the models' qualified range, so their figures are extrapolated (marked ``*``).

Pin capacitance in fF, the largest over the states whose edge changes no output.

===  ========================  ========================  ========================  ==========================
Pin  tt_n40C_1v80 rise / fall  tt_025C_1v80 rise / fall  tt_125C_1v80 rise / fall  tt_150C_1v80 * rise / fall
===  ========================  ========================  ========================  ==========================
CLK  1.200 / 1.024             1.228 / 1.060             1.259 / 1.127             1.265 / 1.144             
D    1.175 / 1.011             1.193 / 1.039             1.213 / 1.090             1.216 / 1.104             
SCD  1.197 / 1.015             1.234 / 1.050             1.275 / 1.121             1.284 / 1.140             
SCE  2.388 / 2.031             2.454 / 2.101             2.524 / 2.242             2.538 / 2.279             
===  ========================  ========================  ========================  ==========================

Corners above 125 C lie beyond the models' qualified range, so their figures are extrapolated (marked ``*``).

sky130_fd_sc_hd__sdlclkp_1
--------------------------

Leakage power per state in pW, from VPWR and from VPB.

========================  =======================  =======================  =======================  =========================  ================
State (when)              tt_n40C_1v80 VPWR / VPB  tt_025C_1v80 VPWR / VPB  tt_125C_1v80 VPWR / VPB  tt_150C_1v80 * VPWR / VPB  kit tt_025C_1v80
========================  =======================  =======================  =======================  =========================  ================
``!CLK&!GATE&!SCE``       0.127 / 8.021            0.362 / 8.021            228.939 / 8.023          952.985 / 8.026            13.883          
``!CLK&!GATE&SCE``        0.091 / 9.481            0.415 / 9.584            235.585 / 9.729          925.505 / 9.728            8.765           
``!CLK&GATE&!SCE``        0.091 / 11.995           0.418 / 11.998           245.175 / 12.019         966.221 / 12.021           8.609           
``!CLK&GATE&SCE``         0.091 / 11.994           0.408 / 12.005           202.673 / 12.046         781.785 / 12.047           7.887           
``CLK&!GATE&!SCE&!GCLK``  0.162 / 8.021            0.448 / 8.020            256.269 / 8.022          1027.879 / 8.025           14.527          
``CLK&!GATE&!SCE&GCLK``   0.109 / 11.912           0.791 / 12.023           350.291 / 12.257         1250.984 / 12.261          7.080           
``CLK&!GATE&SCE&!GCLK``   0.108 / 12.162           0.370 / 12.262           302.075 / 12.388         1247.521 / 12.388          15.381          
``CLK&!GATE&SCE&GCLK``    0.055 / 16.053           0.559 / 16.264           321.087 / 16.622         1223.042 / 16.623          6.495           
``CLK&GATE&!SCE&!GCLK``   0.108 / 14.676           0.373 / 14.675           311.666 / 14.677         1288.237 / 14.682          15.224          
``CLK&GATE&!SCE&GCLK``    0.055 / 18.566           0.562 / 18.678           330.678 / 18.912         1263.758 / 18.916          6.338           
``CLK&GATE&SCE&!GCLK``    0.108 / 14.676           0.363 / 14.683           269.163 / 14.704         1103.803 / 14.707          14.503          
``CLK&GATE&SCE&GCLK``     0.055 / 18.567           0.552 / 18.685           288.175 / 18.938         1079.323 / 18.942          5.617           
========================  =======================  =======================  =======================  =========================  ================

Corners above 125 C lie beyond the models' qualified range, so their figures are extrapolated (marked ``*``).

Pin capacitance in fF, the largest over the states whose edge changes no output.

====  ========================  ========================  ========================  ==========================
Pin   tt_n40C_1v80 rise / fall  tt_025C_1v80 rise / fall  tt_125C_1v80 rise / fall  tt_150C_1v80 * rise / fall
====  ========================  ========================  ========================  ==========================
CLK   2.391 / 2.056             2.447 / 2.139             2.513 / 2.289             2.528 / 2.327             
GATE  1.169 / 1.014             1.211 / 1.046             1.251 / 1.100             1.260 / 1.112             
SCE   1.189 / 1.019             1.223 / 1.051             1.255 / 1.119             1.262 / 1.138             
====  ========================  ========================  ========================  ==========================

Corners above 125 C lie beyond the models' qualified range, so their figures are extrapolated (marked ``*``).

Device fit
----------

The fit's errors at the four corner temperatures, per flavour and geometry, from the clean-clone ``bash .ci/run`` (``make check``) at commit 7f8de00 on 2026-12-21, with an empty HOME, on an 8-core Intel Xeon at 2.00 GHz with AVX-512 that no other work shared: 1513 s wall for ``make check``, 81.1 CPU-minutes for the whole of ``.ci/run`` (77m44 user, 3m20 sys, the venv's installation included), of which the 878 unit tests took 294 s across the cores, the sweep 185 s, the fit 231 s (3.3 CPU-minutes, 184 fits, the largest 1416 of 4000 evaluations) and the stability check 87 s (7.8 CPU-minutes of refits over the worker pool). The table is ``build/report/fit_summary.rst`` of that run, copied here; ``cell`` tells whether a cell draws the geometry. ``doc/method.rst`` (State of the fit) sums it up per flavour.

.. Written by gileak fit from build/ (commit 7f8de00, 2026-12-21).

Each entry is the worst and the median |fitted - table| over the part's bound at one validation temperature, worst / median. The channel bound is 5 % or 0.56 pA over the off region (Vgs -0.4 to 0 V, every Vds and Vsb), the gate; the GIDL bound is 1 % or 0.01 pA over igidl of the off region and igisl of the off-gate slice, the gate; the conducting region (Vgs 0 to 0.6 V) is reported on the channel bound and not gated. Above 1 misses.

=================  ======  ======  ====  ==========  =============  ============  =============  =============  ===========  ===========  ===========  ===========  ================  ===============  ================  ================
flavour            W (um)  L (um)  cell  form        channel -40 C  channel 25 C  channel 125 C  channel 150 C  GIDL -40 C   GIDL 25 C    GIDL 125 C   GIDL 150 C   conducting -40 C  conducting 25 C  conducting 125 C  conducting 150 C
=================  ======  ======  ====  ==========  =============  ============  =============  =============  ===========  ===========  ===========  ===========  ================  ===============  ================  ================
nfet_01v8          0.42    0.15    yes   classical   0.00 / 0.00    0.00 / 0.00   0.35 / 0.00    0.41 / 0.00    absent       absent       absent       absent       1.70 / 0.00       1.66 / 0.01      1.44 / 0.17       1.80 / 0.23     
nfet_01v8          0.64    0.15    yes   classical   0.00 / 0.00    0.01 / 0.00   0.35 / 0.00    0.50 / 0.00    absent       absent       absent       absent       2.21 / 0.00       1.87 / 0.05      1.55 / 0.21       1.96 / 0.26     
nfet_01v8          0.65    0.15    yes   classical   0.00 / 0.00    0.01 / 0.00   0.35 / 0.00    0.51 / 0.00    absent       absent       absent       absent       2.21 / 0.00       1.87 / 0.05      1.55 / 0.21       1.97 / 0.26     
nfet_01v8          1       0.15    no    classical   0.00 / 0.00    0.01 / 0.00   0.31 / 0.00    0.58 / 0.00    absent       absent       absent       absent       2.27 / 0.00       1.92 / 0.07      1.52 / 0.23       1.93 / 0.26     
nfet_01v8          0.42    0.18    no    classical   0.00 / 0.00    0.00 / 0.00   0.11 / 0.00    0.27 / 0.00    absent       absent       absent       absent       2.76 / 0.00       2.36 / 0.00      1.87 / 0.12       2.73 / 0.19     
nfet_01v8          1       0.18    no    classical   0.00 / 0.00    0.00 / 0.00   0.26 / 0.00    0.44 / 0.00    absent       absent       absent       absent       2.67 / 0.00       2.20 / 0.01      2.02 / 0.15       2.83 / 0.22     
nfet_01v8          0.42    0.25    no    classical   0.00 / 0.00    0.00 / 0.00   0.35 / 0.00    0.40 / 0.00    absent       absent       absent       absent       3.00 / 0.00       1.88 / 0.05      7.19 / 0.24       7.94 / 0.26     
nfet_01v8          1       0.25    no    classical   0.00 / 0.00    0.00 / 0.00   0.20 / 0.00    0.52 / 0.00    absent       absent       absent       absent       2.39 / 0.00       0.88 / 0.01      2.57 / 0.16       3.04 / 0.22     
nfet_01v8          0.42    0.5     no    classical   0.00 / 0.00    0.00 / 0.00   0.31 / 0.00    0.38 / 0.00    absent       absent       absent       absent       2.34 / 0.00       2.76 / 0.03      9.05 / 0.19       10.12 / 0.24    
nfet_01v8          1       0.5     no    classical   0.00 / 0.00    0.00 / 0.00   0.42 / 0.00    0.45 / 0.00    absent       absent       absent       absent       3.31 / 0.00       2.03 / 0.02      7.29 / 0.18       8.00 / 0.22     
nfet_01v8          0.42    1       no    classical   0.00 / 0.00    0.01 / 0.00   0.38 / 0.00    0.47 / 0.00    absent       absent       absent       absent       3.54 / 0.00       4.83 / 0.02      11.73 / 0.17      12.33 / 0.21    
nfet_01v8          1       1       no    classical   0.00 / 0.00    0.00 / 0.00   0.34 / 0.00    0.64 / 0.00    absent       absent       absent       absent       2.35 / 0.00       3.26 / 0.02      8.49 / 0.15       9.64 / 0.22     
pfet_01v8          0.42    0.15    no    classical   0.02 / 0.00    2.12 / 0.00   1.41 / 0.14    1.79 / 0.35    0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  54.10 / 0.33      12.09 / 2.20     27.72 / 2.04      33.54 / 2.98    
pfet_01v8          1       0.15    no    classical   0.85 / 0.00    5.06 / 0.00   2.92 / 0.25    3.39 / 0.50    0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.01 / 0.00  70.92 / 0.51      19.19 / 4.08     34.89 / 1.29      51.03 / 2.11    
pfet_01v8          0.42    0.18    no    classical   0.00 / 0.00    0.48 / 0.00   1.14 / 0.04    1.31 / 0.18    0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  50.92 / 0.06      10.28 / 1.24     23.44 / 1.78      28.76 / 2.76    
pfet_01v8          1       0.18    no    classical   0.00 / 0.00    0.93 / 0.00   1.36 / 0.03    1.47 / 0.14    0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  55.85 / 0.04      11.51 / 1.26     20.73 / 1.64      27.19 / 2.46    
pfet_01v8          0.42    0.25    no    classical   0.00 / 0.00    0.03 / 0.00   1.00 / 0.01    1.48 / 0.04    0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  45.73 / 0.00      11.11 / 0.25     14.68 / 1.88      18.38 / 2.42    
pfet_01v8          1       0.25    no    classical   0.00 / 0.00    0.00 / 0.00   0.22 / 0.00    0.47 / 0.00    0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  11.78 / 0.00      4.50 / 0.00      4.49 / 0.43       5.42 / 0.70     
pfet_01v8          0.42    0.5     no    classical   0.00 / 0.00    0.00 / 0.00   0.05 / 0.00    0.19 / 0.00    0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  6.99 / 0.00       3.72 / 0.00      3.91 / 0.11       4.72 / 0.26     
pfet_01v8          1       0.5     no    classical   0.00 / 0.00    0.00 / 0.00   0.01 / 0.00    0.07 / 0.00    0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.27 / 0.00       1.34 / 0.00      1.51 / 0.02       2.46 / 0.07     
pfet_01v8          0.42    1       no    classical   0.00 / 0.00    0.00 / 0.00   0.02 / 0.00    0.10 / 0.00    0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  4.08 / 0.00       3.71 / 0.00      2.86 / 0.04       3.46 / 0.13     
pfet_01v8          1       1       no    classical   0.00 / 0.00    0.00 / 0.00   0.00 / 0.00    0.02 / 0.00    0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.01 / 0.00       0.71 / 0.00      0.97 / 0.00       1.69 / 0.02     
nfet_01v8_lvt      0.42    0.15    no    capacitive  0.00 / 0.00    0.02 / 0.00   0.47 / 0.00    0.42 / 0.01    absent       absent       absent       absent       1.66 / 0.02       1.08 / 0.14      6.25 / 0.24       7.95 / 0.27     
nfet_01v8_lvt      1       0.15    no    capacitive  0.00 / 0.00    0.08 / 0.00   0.33 / 0.00    0.39 / 0.01    absent       absent       absent       absent       2.59 / 0.06       1.77 / 0.17      6.81 / 0.26       8.73 / 0.26     
nfet_01v8_lvt      0.42    0.18    no    capacitive  0.00 / 0.00    0.01 / 0.00   0.32 / 0.00    0.38 / 0.00    absent       absent       absent       absent       3.65 / 0.02       1.80 / 0.12      6.95 / 0.23       8.04 / 0.23     
nfet_01v8_lvt      1       0.18    no    capacitive  0.00 / 0.00    0.03 / 0.00   0.38 / 0.00    0.37 / 0.00    absent       absent       absent       absent       1.64 / 0.03       1.65 / 0.13      7.13 / 0.21       8.61 / 0.24     
nfet_01v8_lvt      0.42    0.25    no    capacitive  0.00 / 0.00    0.01 / 0.00   0.48 / 0.00    0.52 / 0.00    absent       absent       absent       absent       3.52 / 0.03       4.55 / 0.15      10.66 / 0.25      11.14 / 0.27    
nfet_01v8_lvt      1       0.25    no    capacitive  0.00 / 0.00    0.01 / 0.00   0.40 / 0.00    0.46 / 0.00    absent       absent       absent       absent       3.60 / 0.02       3.78 / 0.11      9.93 / 0.22       10.23 / 0.25    
nfet_01v8_lvt      0.42    0.5     no    capacitive  0.00 / 0.00    0.01 / 0.00   0.54 / 0.00    0.68 / 0.00    absent       absent       absent       absent       5.09 / 0.03       9.47 / 0.14      15.69 / 0.29      16.78 / 0.35    
nfet_01v8_lvt      1       0.5     no    capacitive  0.00 / 0.00    0.03 / 0.00   0.33 / 0.00    0.27 / 0.00    absent       absent       absent       absent       6.15 / 0.05       9.55 / 0.15      16.35 / 0.22      16.74 / 0.28    
nfet_01v8_lvt      0.42    1       no    capacitive  0.00 / 0.00    0.01 / 0.00   0.78 / 0.00    0.93 / 0.00    absent       absent       absent       absent       6.34 / 0.04       12.09 / 0.14     18.48 / 0.34      19.75 / 0.40    
nfet_01v8_lvt      1       1       no    capacitive  0.00 / 0.00    0.03 / 0.00   0.55 / 0.00    0.63 / 0.00    absent       absent       absent       absent       7.54 / 0.04       11.98 / 0.14     17.92 / 0.27      18.25 / 0.34    
pfet_01v8_hvt      0.42    0.15    yes   classical   0.00 / 0.00    0.00 / 0.00   0.13 / 0.00    0.47 / 0.00    0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  9.82 / 0.00       4.10 / 0.00      5.46 / 0.47       7.26 / 0.63     
pfet_01v8_hvt      0.64    0.15    yes   classical   0.00 / 0.00    0.00 / 0.00   0.20 / 0.00    0.43 / 0.00    0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  8.37 / 0.00       3.80 / 0.01      5.35 / 0.58       7.59 / 0.72     
pfet_01v8_hvt      0.75    0.15    yes   classical   0.00 / 0.00    0.00 / 0.00   0.24 / 0.00    0.39 / 0.00    0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  6.79 / 0.00       3.50 / 0.01      4.64 / 0.53       6.70 / 0.66     
pfet_01v8_hvt      0.84    0.15    yes   classical   0.00 / 0.00    0.00 / 0.00   0.25 / 0.00    0.36 / 0.00    0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  5.73 / 0.00       3.31 / 0.01      4.20 / 0.49       6.13 / 0.62     
pfet_01v8_hvt      1       0.15    yes   classical   0.00 / 0.00    0.00 / 0.00   0.26 / 0.00    0.32 / 0.00    0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  4.29 / 0.00       3.03 / 0.00      3.65 / 0.43       5.38 / 0.55     
pfet_01v8_hvt      0.42    0.18    no    classical   0.00 / 0.00    0.00 / 0.00   0.10 / 0.00    0.30 / 0.00    0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  5.79 / 0.00       2.75 / 0.00      4.12 / 0.29       5.83 / 0.43     
pfet_01v8_hvt      1       0.18    no    classical   0.00 / 0.00    0.00 / 0.00   0.06 / 0.00    0.26 / 0.00    0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  4.83 / 0.00       2.96 / 0.00      2.93 / 0.29       3.70 / 0.43     
pfet_01v8_hvt      0.42    0.25    no    classical   0.00 / 0.00    0.00 / 0.00   0.03 / 0.00    0.13 / 0.00    0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  2.17 / 0.00       2.10 / 0.00      2.62 / 0.10       3.73 / 0.21     
pfet_01v8_hvt      1       0.25    no    classical   0.00 / 0.00    0.00 / 0.00   0.01 / 0.00    0.05 / 0.00    0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.14 / 0.00       0.70 / 0.00      1.31 / 0.03       1.99 / 0.08     
pfet_01v8_hvt      0.42    0.5     no    classical   0.00 / 0.00    0.00 / 0.00   0.00 / 0.00    0.01 / 0.00    0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.02 / 0.00       0.35 / 0.00      0.51 / 0.00       1.03 / 0.01     
pfet_01v8_hvt      1       0.5     no    classical   0.00 / 0.00    0.00 / 0.00   0.00 / 0.00    0.00 / 0.00    0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.01 / 0.00       0.26 / 0.00      0.57 / 0.00       1.03 / 0.01     
pfet_01v8_hvt      0.42    1       no    classical   0.00 / 0.00    0.00 / 0.00   0.00 / 0.00    0.00 / 0.00    0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.00 / 0.00       0.36 / 0.00      0.45 / 0.00       0.66 / 0.00     
pfet_01v8_hvt      1       1       no    classical   0.00 / 0.00    0.00 / 0.00   0.00 / 0.00    0.00 / 0.00    0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.00 / 0.00  0.00 / 0.00       0.17 / 0.00      0.34 / 0.00       0.46 / 0.00     
special_nfet_01v8  0.36    0.15    yes   classical   0.00 / 0.00    0.00 / 0.00   0.39 / 0.00    0.45 / 0.00    absent       absent       absent       absent       2.39 / 0.00       1.76 / 0.02      1.37 / 0.20       1.79 / 0.25     
=================  ======  ======  ====  ==========  =============  ============  =============  =============  ===========  ===========  ===========  ===========  ================  ===============  ================  ================

Stability of the fit
~~~~~~~~~~~~~~~~~~~~

From the same run, ``build/report/fit_stability.rst``, copied here (``doc/method.rst``, Stability of the fit).

.. Written by gileak stability from the fit records (commit 7f8de00, 2026-12-21).

Each flavour's table, every current times 1 + 1e-06 u with u uniform in [-1, 1] at each seed, fitted again by the same code. The form, every verdict and the headroom must hold, and no gated validation error may move by more than 0.01 of its bound (error shift). The parameter shift is the largest move of a fitted parameter over its bound range. The condition number is that of the nominal fit's Jacobian in the parameters' own units, the worst geometry's, with the parameter that leads its weakest direction.

=================  ==========  ========  ======  =============  ===========  ===============  ======================  =============================  =======
flavour            form        seed      result  largest count  error shift  parameter shift  worst condition number  weakest parameter              CPU (s)
=================  ==========  ========  ======  =============  ===========  ===============  ======================  =============================  =======
nfet_01v8          classical   20270101  held    1160 of 4000   2.52e-05     1.32e-06         1.49e+05                theta_square (W 1, L 0.15)     42     
nfet_01v8          classical   20270102  held    947 of 4000    2.27e-05     1.19e-06         1.49e+05                theta_square (W 1, L 0.15)     36     
pfet_01v8          classical   20270101  held    1403 of 4000   1.08e-04     3.74e-04         1.41e+06                output_body (W 0.42, L 0.15)   60     
pfet_01v8          classical   20270102  held    1452 of 4000   1.10e-04     6.13e-06         1.41e+06                output_body (W 0.42, L 0.15)   61     
nfet_01v8_lvt      capacitive  20270101  held    1470 of 4000   9.10e-05     2.26e-04         1.32e+05                fudge_slope (W 0.42, L 0.15)   71     
nfet_01v8_lvt      capacitive  20270102  held    1365 of 4000   1.41e-04     3.33e-04         1.32e+05                fudge_slope (W 0.42, L 0.15)   69     
pfet_01v8_hvt      classical   20270101  held    922 of 4000    1.08e-04     2.86e-06         8.54e+04                output_body (W 1, L 0.5)       34     
pfet_01v8_hvt      classical   20270102  held    922 of 4000    1.07e-04     2.73e-06         8.54e+04                output_body (W 1, L 0.5)       38     
special_nfet_01v8  classical   20270101  held    1013 of 4000   2.29e-05     4.10e-06         7.12e+04                theta_square (W 0.36, L 0.15)  30     
special_nfet_01v8  classical   20270102  held    1039 of 4000   1.80e-05     4.18e-06         7.12e+04                theta_square (W 0.36, L 0.15)  25     
=================  ==========  ========  ======  =============  ===========  ===============  ======================  =============================  =======

* nfet_01v8, seed 20270101: largest error shift 2.52e-05 (id at W 0.42 um, L 0.15 um, 150 C, Vsb 0 V, Vds 1.8 V, Vgs -0.02 V); largest parameter shift 1.32e-06 (mobility_exponent at W 0.42 um, L 0.25 um, -3.07 to -3.07)
* nfet_01v8, seed 20270102: largest error shift 2.27e-05 (id at W 1 um, L 1 um, 150 C, Vsb 0 V, Vds 1.8 V, Vgs 0 V); largest parameter shift 1.19e-06 (mobility_exponent at W 0.65 um, L 0.15 um, -0.309 to -0.309)
* pfet_01v8, seed 20270101: largest error shift 0.000108 (igidl at W 1 um, L 0.5 um, 25 C, Vsb 1.8 V, Vds 1.8 V, Vgs 0 V); largest parameter shift 0.000374 (output_body at W 0.42 um, L 0.15 um, -1.346e-16 to 0.002055)
* pfet_01v8, seed 20270102: largest error shift 0.00011 (id at W 1 um, L 0.15 um, 150 C, Vsb 0 V, Vds 1.8 V, Vgs 0 V); largest parameter shift 6.13e-06 (abulk at W 1 um, L 0.18 um, 1.364 to 1.364)
* nfet_01v8_lvt, seed 20270101: largest error shift 9.1e-05 (id at W 1 um, L 0.15 um, 125 C, Vsb 0.2 V, Vds 1.8 V, Vgs -0.12 V); largest parameter shift 0.000226 (fudge_slope at W 0.42 um, L 0.15 um, -2.717 to -2.715)
* nfet_01v8_lvt, seed 20270102: largest error shift 0.000141 (id at W 1 um, L 0.15 um, 150 C, Vsb 0.2 V, Vds 1.8 V, Vgs -0.19 V); largest parameter shift 0.000333 (fudge_slope at W 0.42 um, L 0.15 um, -2.717 to -2.715)
* pfet_01v8_hvt, seed 20270101: largest error shift 0.000108 (igidl at W 0.42 um, L 0.25 um, 25 C, Vsb 1.8 V, Vds 1.8 V, Vgs 0 V); largest parameter shift 2.86e-06 (mobility_exponent at W 1 um, L 1 um, -2.957 to -2.957)
* pfet_01v8_hvt, seed 20270102: largest error shift 0.000107 (igidl at W 1 um, L 0.18 um, 150 C, Vsb 0.1 V, Vds 1.8 V, Vgs -0.39 V); largest parameter shift 2.73e-06 (mobility_exponent at W 1 um, L 1 um, -2.957 to -2.957)
* special_nfet_01v8, seed 20270101: largest error shift 2.29e-05 (id at W 0.36 um, L 0.15 um, 150 C, Vsb 0 V, Vds 1.8 V, Vgs -0.02 V); largest parameter shift 4.1e-06 (mobility_exponent at W 0.36 um, L 0.15 um, -0.1636 to -0.1636)
* special_nfet_01v8, seed 20270102: largest error shift 1.8e-05 (id at W 0.36 um, L 0.15 um, 150 C, Vsb 0.1 V, Vds 1.8 V, Vgs 0 V); largest parameter shift 4.18e-06 (mobility_exponent at W 0.36 um, L 0.15 um, -0.1636 to -0.1636)

Stack estimator
---------------

From the same run: ``gileak estimate`` took 110 s, every state of every cell at every corner, 336 states in all. Every cell and corner is within 5 % or 1 pW of the leak stage on the total and on each supply; the largest share of the bound is 0.185 (dlclkp_4 at 125 C, VPWR 0.92 % high), and the largest error in percent is 2.68 % on VPWR of edfxtp_1 at 25 C, where VPWR is a few percent of the state's total and the 1 pW floor holds it. On VPWR at 25 C the estimator is 2.6 to 2.7 % high at each cell's worst state, the off-current bias of nfet_01v8 (``doc/method.rst``, Bias of the off current), against 5.9 to 6.7 % with drain_slope at commit 3463881, while the total there is within 0.27 %. The playback agrees within 0.036 %. The estimator takes 102 to 243 ms of CPU a state, ngspice's operating point 8 to 23 ms once its model is loaded (about 10 s a deck), and 786 and 527 ms for edfxtp_1 and sdfxtp_2 at -40 C, where the abstol ladder runs the point again. The table is ``build/report/estimate.rst`` of that run, copied here; the last sentence of its note, on the junction part, is added.

.. Written by gileak estimate (commit 7f8de00, 2026-12-21).

Per cell and corner: the worst error of the estimate against the leak stage's operating point over the states, on the total and on each supply, in % and as the largest share of the bound (5 % or 1 pW, whichever is larger); the share of each part in the summed total; the largest difference of the GIDL and junction parts from the sums of the settle's own per-device currents (igidl, igisl, ibd, ibs); the largest difference from the ngspice playback of the same fitted devices (bound 1 %); and the CPU time per state of the estimator and of the leak stage's ngspice operating point (the op alone, its share of the deck's states, without the model load, from the timing file beside the leak table; 'not timed' where a state has no time there). The gate part is zero: the cards set igcmod = igbmod = 0, so BSIM4 computes no gate tunnelling current and the gate part is zero. Left out: a geometry of the cell misses the fit's gate at that corner or has no verdict there. The junction part is the floor of the netlist's zero-area diffusions: the kit's netlist gives no source or drain areas, so the leakage of the drawn junctions is in no figure here.

=========  ==============  ======  ===============  ==============  =============  ==========  ===========  =================  ============  ====  ==================  ======================  ==================  ============================  =============================
cell       corner          states  total worst (%)  VPWR worst (%)  VPB worst (%)  over bound  channel (%)  GIDL and GISL (%)  junction (%)  gate  GIDL vs settle (%)  junction vs settle (%)  playback worst (%)  estimator CPU per state (ms)  ngspice op CPU per state (ms)
=========  ==============  ======  ===============  ==============  =============  ==========  ===========  =================  ============  ====  ==================  ======================  ==================  ============================  =============================
dfrtp_1    tt_n40C_1v80    12      0.03             0.04            0.03           0.005       0.0          98.5               1.5           0     0.02                0.06                    0.0222              163                           21.8                         
dfrtp_1    tt_025C_1v80    12      0.12             2.64            0.01           0.020       1.9          96.5               1.6           0     0.00                0.28                    0.0068              171                           22.8                         
dfrtp_1    tt_125C_1v80    12      0.80             0.84            0.02           0.168       93.3         6.5                0.1           0     0.01                0.11                    0.0000              118                           20.1                         
dfrtp_1    tt_150C_1v80 *  12      0.65             0.66            0.05           0.132       98.2         1.8                0.0           0     0.02                0.09                    0.0000              133                           20.3                         
dlclkp_4   tt_n40C_1v80    6       0.01             0.13            0.01           0.002       0.0          98.5               1.5           0     0.01                0.02                    0.0202              170                           16.0                         
dlclkp_4   tt_025C_1v80    6       0.24             2.62            0.01           0.033       3.9          94.6               1.5           0     0.00                0.53                    0.0069              117                           14.4                         
dlclkp_4   tt_125C_1v80    6       0.89             0.92            0.03           0.185       96.5         3.4                0.1           0     0.01                0.10                    0.0000              151                           10.4                         
dlclkp_4   tt_150C_1v80 *  6       0.78             0.79            0.07           0.158       99.1         0.9                0.0           0     0.01                0.08                    0.0000              154                           10.4                         
dlxtn_1    tt_n40C_1v80    6       0.01             0.08            0.01           0.001       0.0          98.1               1.9           0     0.01                0.02                    0.0354              163                           8.4                          
dlxtn_1    tt_025C_1v80    6       0.26             2.55            0.02           0.015       3.9          94.3               1.9           0     0.00                0.77                    0.0047              150                           9.0                          
dlxtn_1    tt_125C_1v80    6       0.28             0.29            0.02           0.058       96.4         3.6                0.1           0     0.01                0.16                    0.0001              145                           8.0                          
dlxtn_1    tt_150C_1v80 *  6       0.55             0.56            0.05           0.112       99.0         0.9                0.0           0     0.01                0.12                    0.0001              146                           7.9                          
edfxtp_1   tt_n40C_1v80    16      0.03             0.07            0.03           0.005       0.0          98.0               2.0           0     0.03                0.12                    0.0265              243                           786.0                        
edfxtp_1   tt_025C_1v80    16      0.16             2.68            0.01           0.023       2.8          95.0               2.1           0     0.00                0.89                    0.0077              212                           20.0                         
edfxtp_1   tt_125C_1v80    16      0.64             0.67            0.04           0.133       95.5         4.4                0.1           0     0.03                0.15                    0.0000              177                           18.4                         
edfxtp_1   tt_150C_1v80 *  16      0.72             0.72            0.08           0.145       98.8         1.2                0.0           0     0.02                0.14                    0.0000              129                           19.4                         
sdfxtp_2   tt_n40C_1v80    32      0.04             0.06            0.04           0.006       0.0          98.1               1.9           0     0.03                0.08                    0.0248              228                           526.5                        
sdfxtp_2   tt_025C_1v80    32      0.27             2.59            0.01           0.030       3.6          94.5               2.0           0     0.00                0.25                    0.0051              225                           19.7                         
sdfxtp_2   tt_125C_1v80    32      0.63             0.65            0.03           0.129       95.8         4.1                0.1           0     0.04                0.10                    0.0000              185                           22.6                         
sdfxtp_2   tt_150C_1v80 *  32      0.64             0.65            0.07           0.130       98.9         1.1                0.0           0     0.03                0.11                    0.0000              186                           19.1                         
sdlclkp_1  tt_n40C_1v80    12      0.01             0.07            0.01           0.003       0.0          98.4               1.6           0     0.01                0.05                    0.0293              124                           7.9                          
sdlclkp_1  tt_025C_1v80    12      0.17             2.63            0.02           0.021       2.8          95.6               1.6           0     0.00                0.38                    0.0062              106                           8.3                          
sdlclkp_1  tt_125C_1v80    12      0.40             0.41            0.03           0.083       95.4         4.5                0.1           0     0.03                0.13                    0.0000              104                           7.9                          
sdlclkp_1  tt_150C_1v80 *  12      0.56             0.57            0.06           0.113       98.8         1.2                0.0           0     0.02                0.10                    0.0000              102                           8.1                          
=========  ==============  ======  ===============  ==============  =============  ==========  ===========  =================  ============  ====  ==================  ======================  ==================  ============================  =============================

Corners above 125 C lie beyond the models' qualified range, so their figures are extrapolated (marked ``*``).

Cells described in a folder of their own
----------------------------------------

``tests/cases/clear_preset`` holds two kit cells that the project does not ship: dfbbp_1, a
flip-flop with a clear and a preset whose preset wins, and dlrtp_1, a latch with a clear that draws
special_pfet_01v8_hvt. Each stage was run on that folder alone in the work tree at commit 15e4daf,
as ``bin/gileak STAGE --build /tmp/fold_build --cells tests/cases/clear_preset``, with ``--pending
tests/cases/clear_preset_pending`` for the stages that hold their misses against a list, while no
other run shared the machine.

=========  ========  ======================================================================================
Stage      Wall (s)  Result
=========  ========  ======================================================================================
sweep      192       six flavours, special_pfet_01v8_hvt among them at W 0.36 um, L 0.15 um
fit        337       special_pfet_01v8_hvt in the classical form, 0 of 8 verdicts missed (0.52 of its bound at 150 C), the other five as in the library run
stability  102       6 of 6 flavours held, 9.2 CPU-minutes of refits
leak       36        every state of both cells at its rails at the four corners
cap        61        every pin of both cells
compare    5         dlrtp_1 12.2 % (pass), dfbbp_1 65.8 % against the 50 % class bound (left out, listed)
estimate   56        8 of 8 cells and corners within 5 % or 1 pW, the largest share 0.125 (dlrtp_1 at 150 C)
=========  ========  ======================================================================================

The library of dlrtp_1 that ``gileak lib`` then wrote was read by OpenSTA and Yosys, 8 of 8 files each.

Threshold-voltage sigma
-----------------------

The clean-clone ``bash .ci/run`` at commit 9617637 ran ``gileak sigma`` on the fixed list of
``make check``: the geometries that the cells draw and the nfet_01v8 length ladder at W 0.42 um,
13 decks of 400 instances in 95 s on 8 workers. Every geometry met both references at all eight
temperatures and drain voltages. The table copies ``build/report/sigma.rst`` of that run. sigma(Vth)
is the log form at 25 C and Vds 0.05 V, the card and constant-current figures are those of the same
set, and each ratio is the worst of the eight sets against its bound (card 0.1062; paired as given).

=================  ======  ======  ====  =============  =======  ==========  ===================  ====================  ===================================  =========
Flavour            W (um)  L (um)  cell  sigma(Vth) mV  card mV  card ratio  constant current mV  paired ratio (bound)  sigma(ln id) -40 / 25 / 125 / 150 C  eq. 28 mV
=================  ======  ======  ====  =============  =======  ==========  ===================  ====================  ===================================  =========
nfet_01v8          0.42    0.15    yes   56.79          56.27    1.0099      56.85                0.9972 (0.0232)       2.05 / 1.61 / 1.21 / 1.14            185.2    
nfet_01v8          0.64    0.15    yes   33.31          33.03    1.0085      33.31                0.9999 (0.0202)       1.16 / 0.91 / 0.68 / 0.64            37.7     
nfet_01v8          0.65    0.15    yes   31.89          32.44    0.9831      31.89                0.9999 (0.0202)       1.11 / 0.87 / 0.65 / 0.61            35.1     
nfet_01v8          0.42    0.18    no    44.55          44.45    1.0027      44.58                0.9969 (0.0233)       1.88 / 1.48 / 1.11 / 1.05            95.9     
nfet_01v8          0.42    0.25    no    31.47          30.73    1.0242      31.47                0.9999 (0.0201)       1.06 / 0.83 / 0.62 / 0.58            33.7     
nfet_01v8          0.42    0.5     no    16.72          15.98    1.0460      16.72                1.0000 (0.0201)       0.54 / 0.42 / 0.31 / 0.30            18.0     
nfet_01v8          0.42    1       no    9.63           9.52     1.0116      9.63                 1.0000 (0.0200)       0.31 / 0.25 / 0.19 / 0.18            9.9      
pfet_01v8_hvt      0.42    0.15    yes   20.15          21.01    0.9590      20.15                1.0000 (0.0202)       0.77 / 0.60 / 0.44 / 0.42            20.8     
pfet_01v8_hvt      0.64    0.15    yes   18.06          17.02    1.0612      18.07                0.9996 (0.0204)       0.69 / 0.54 / 0.40 / 0.37            19.9     
pfet_01v8_hvt      0.75    0.15    yes   15.59          15.74    0.9899      15.59                0.9996 (0.0205)       0.60 / 0.46 / 0.34 / 0.32            17.7     
pfet_01v8_hvt      0.84    0.15    yes   14.88          14.88    0.9995      14.88                1.0000 (0.0203)       0.57 / 0.44 / 0.33 / 0.31            15.3     
pfet_01v8_hvt      1       0.15    yes   13.34          13.66    0.9770      13.35                0.9998 (0.0202)       0.51 / 0.40 / 0.29 / 0.27            14.1     
special_nfet_01v8  0.36    0.15    yes   35.33          35.95    0.9793      35.36                0.9980 (0.0270)       1.32 / 1.03 / 0.77 / 0.72            42.6     
=================  ======  ======  ====  =============  =======  ==========  ===================  ====================  ===================================  =========

sigma(Vth) moves by 3.9 % at most over the four temperatures and both drain voltages, while
sigma(ln id) falls as n Vt grows. Eq. 28 reads 3 to 14 % high where sigma(ln id) at 25 C lies below
1, 21 % high for special_nfet_01v8 (1.03), and 2.2 and 3.3 times the log form for nfet_01v8 at
W 0.42 um and L 0.18 and 0.15 um (1.48 and 1.61). The constant-current sigma agrees with the log form
within 0.4 %, well inside its bound of about 2 %, because within the read window the swing changes
by less than 2 %.

The whole set, 46 geometries of the five flavours, was run at the same commit in the work tree with
``bin/gileak sigma --build /tmp/sfull`` while no other run shared the machine: 16.6 CPU-minutes and
182 s, all 46 within both references (the card ratios lie between 0.923 at pfet_01v8_hvt W 0.42 um,
L 0.5 um and 1.098 at nfet_01v8_lvt W 1 um, L 0.5 um). The Pelgrom fits of that run:

=================  ==========  ============  =======  =================  ============  ========================
Flavour            Geometries  A_VT (mV um)  Scatter  Card A_VT (mV um)  Card scatter  Largest draw correlation
=================  ==========  ============  =======  =================  ============  ========================
nfet_01v8          12          10.26         32.3 %   10.19              32.7 %        0.172 (bound 0.206)     
nfet_01v8_lvt      10          5.39          5.0 %    5.38               1.0 %         0.114 (bound 0.201)     
pfet_01v8          10          5.64          4.6 %    5.69               1.9 %         0.122 (bound 0.201)     
pfet_01v8_hvt      13          5.27          3.3 %    5.32               2.1 %         0.183 (bound 0.208)     
special_nfet_01v8  1           8.21          -        8.36               -             -                       
=================  ==========  ============  =======  =================  ============  ========================

The cards' matching constants are 5.456 (nfet_01v8_lvt), 5.856 (pfet_01v8) and 5.5 mV um
(pfet_01v8_hvt). nfet_01v8 scatters by a third about its line in both columns, because its draw
sits inside the bin's size factors, which grow at short L and narrow W, so A_VT of 3.356 mV um in
the card's constant becomes 10 mV um over these geometries. The scatter of the inferred fits beyond
the card's is the sampling error of 400 instances, 3.5 % a geometry.

hdll twins
----------

The clean-clone ``bash .ci/run`` at commit 5ae648e converted, measured and compared the four hdll
twins. Every one misses the kit median against the hdll tt_025C_1v80 Liberty under the class bound of
50 %, which applies because GIDL is at least 88 % of every state's leakage at 25 C (in 47 of 62
states the shipped figure lies between our total less its GIDL and our total). So no hdll library is
written, no capacitance of them is measured, the checks of the written libraries say that none is
written, and ``signoff run signoff/gileak-hdll.toml`` ends ``SIGNOFF OPEN`` with its liberty,
logic, arcs and reference checks listed. The table copies ``build/hdll/compare/cells.csv``.

============================  ======  ===========  ===========  ===========
Cell                          States  Median       IQ=0         IQ=1
============================  ======  ===========  ===========  ===========
sky130_fd_sc_hdll__dfrtp_1    12      161.2 %      114.6 %      306.5 %
sky130_fd_sc_hdll__dlxtn_1    6       117.3 %      149.5 %      80.5 %
sky130_fd_sc_hdll__sdfxtp_2   32      102.0 %      194.6 %      71.1 %
sky130_fd_sc_hdll__sdlclkp_1  12      150.0 %      55.6 %       235.5 %
============================  ======  ===========  ===========  ===========

The stress distances of the CDL (sa = sb = 0.265 um, sd = 0.28 um) hardly move the 25 C totals,
which GIDL carries, but at 150 C, where the channel carries most of the leakage, they raise every
state. The ranges over each cell's states, from ``build/hdll/report/tables.rst`` of the same run
(with the stress distances against the bare netlist):

============================  ==============  ==============  ================
Cell                          with / without  with / without  Totals with them
                              at 25 C         at 150 C *      at 150 C * (pW) 
============================  ==============  ==============  ================
sky130_fd_sc_hdll__dfrtp_1    0.983 to 1.002  1.388 to 2.832  622 to 881      
sky130_fd_sc_hdll__dlxtn_1    0.935 to 0.994  1.449 to 2.425  573 to 801      
sky130_fd_sc_hdll__sdfxtp_2   0.940 to 0.997  1.201 to 2.649  857 to 1506     
sky130_fd_sc_hdll__sdlclkp_1  0.973 to 0.997  1.463 to 2.578  592 to 993      
============================  ==============  ==============  ================

Corners above 125 C lie beyond the models' qualified range, so their figures are extrapolated (marked ``*``).

A characterisation that drops the stress distances with the CDL's areas would understate the hdll
cells' standby current at 150 C by up to 2.8 times. The device sweep, fit and sigma do not yet take
the hdll geometries with their stress distances, so the estimator does not run on the hdll states;
that part stands in ``signoff/pending`` under ``own:release2:hdll``.
