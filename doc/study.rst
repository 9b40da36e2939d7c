=================
sprat adder study
=================

The adder study measures the energy and delay of the sprat adders and leaves
beside the kit cells that they replace. It repeats the test bench of the
hybrid-adder paper (section III) with the kit's own cells around the cell
under test. It sized the half adder on its schematic and the two full adders
on a model of their layouts, and it runs every cell as extracted from its
layout. Its adder deck is the sign-off bench ``study``, which prints
``energy_ratio``, ``hybrid_delay_ratio`` and ``mirror_delay_ratio`` for the
specification rows ``hybrid_energy``, ``hybrid_delay`` and ``mirror_delay``.

1. Bench
========

Each input of the cell is driven from an ideal source (50 ps edges) through
two sg13g2_inv_1 in series, and each output carries four sg13g2_inv_1 whose
outputs are left open. The inverters are the netlists that ``signoff
extract`` writes. The cell, the drivers of each pin and the loads have
supplies of their own, and a second set of drivers with no cell attached runs
from the same sources, so the energy that the drivers spend on themselves can
be taken out.

The stimulus is one transient of 327.5 ns at a 10 ps step limit. A 5 ns
settle interval is followed by the nine frequency patterns of the paper's
Table III (fh 200 MHz, fm 100 MHz, fl 50 MHz and fmd, which is fm 2.5 ns
late), 20 ns each, and by one Euler circuit through the 56 ordered pairs of
the eight input vectors, 2.5 ns a vector. Every pattern wave starts low and
runs on from one period before its pattern, so all inputs change on a
2.5 ns grid. A cell with two inputs takes the first two columns of Table III
and the 12 ordered pairs of its four vectors. The cells of one group, such
as the three full adders, share one deck and its sources.

The figures are defined in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Definition
   * - own energy
     - charge from the cell's supply over the nine patterns (180 ns), times
       VDD
   * - drivers' share
     - charge from each pin's drivers less the charge of the drivers with no
       cell, summed over the pins, times VDD
   * - total energy
     - own energy plus the drivers' share; ``energy_ratio`` is the hybrid
       adder's total over the mirror adder's
   * - loads
     - energy from the load inverters' own supply, reported beside the total
       and not part of it
   * - charge a pin
     - the drivers' charge into that pin over the nine patterns
   * - delay
     - from the last 50 % crossing among the pins that switch to the last
       50 % crossing of the output within the vector, for each pair at which
       the truth table changes the output (32 of 56 for each adder output)
   * - worst delay
     - the largest entry of a delay matrix
   * - delay figure
     - the larger of the adder's worst S over the kit composite's worst S and
       its worst CO over the kit composite's worst CO, in the same run;
       ``hybrid_delay_ratio`` and ``mirror_delay_ratio`` are those of the
       hybrid and the mirror adder
   * - glitch
     - one pair of 50 % crossings of an output within one vector beyond the
       crossings that the truth table needs, over the patterns and the Euler
       circuit
   * - average power, PDP
     - total energy over 180 ns, and that power times the worst delay of
       either output

A run fails when ngspice exits with an error, when a figure is missing,
repeated or not a number, when an output ends a vector on the wrong side of
VDD/2, or when it settles within 0.2 ns of the end of a vector. The kit
composite adder is the mapping that Yosys and ABC give for ``{CO, S} = A + B
+ CI`` on sg13g2_stdcell: P = A xor CI (sg13g2_xor2_1), G = A and CI
(sg13g2_and2_1), CO = B·P + G (sg13g2_a21o_1) and S = B xor P
(sg13g2_xor2_1), 50.8032 um2 in all. The kit (ihp-sg13g2 0.3.0) ships no adder
cell. The kit half adder is sg13g2_xor2_1 beside sg13g2_and2_1.

2. Sizing search
================

The first search, which sized sprat_ha_1 and the first drawings of the full
adders, runs a fixed list of 207 candidates through the bench at tt, each
in a deck of its own with schematic netlists for the candidate and the kit
composites and extracted netlists for the driver and load inverters. Each
adder takes its least-energy candidate whose worst delays on S and on CO are
no longer than those of its kit composite in the same run.

The circuits of the candidates are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 8 80

   * - Circuit
     - T
     - Description
   * - hyb22
     - 22
     - H = B ? A : A_N from the hybrid XNOR, H_N and CI_N from inverters, sum
       mux S_N = CI ? H_N : H into an S inverter, carry mux CO = H ? A : CI
       (CO passed through from A or CI)
   * - hyb24
     - 24
     - hyb22 with the carry mux on the complements, CO_N = H ? A_N : CI_N,
       into a CO inverter (restoring outputs)
   * - hyb24b
     - 24
     - hyb24 with the carry mux's data from B_N, CO_N = H ? B_N : CI_N
   * - hyb26
     - 26
     - hyb24 with A buffered (A_P from A_N), so no input pin drives a
       transmission gate
   * - hyb26h
     - 26
     - hyb24 with H buffered (H_P from H_N) before the carry mux's select
   * - mirror28
     - 28
     - mirror adder, carry stage CO_N and sum stage S_N with two output
       inverters
   * - ha14h
     - 14
     - hybrid XNOR for H, S inverter from H, CO = NOR(A_N, B_N)
   * - ha16h
     - 16
     - ha14h with A buffered
   * - ha14s
     - 14
     - CO_N = NAND(A, B), S_N = OAI21(A, B, CO_N) and two output inverters
   * - ha16s
     - 16
     - N1 = NOR(A, B), S = AOI21(A, B, N1), CO_N = NAND(A, B) and a CO
       inverter

Every device is at L = 0.13 um, with its NMOS and PMOS widths taken from the
levels below. A stack of two or three series devices in the static half
adders is drawn at twice its level's width.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12

   * - Level
     - NMOS W (um)
     - PMOS W (um)
   * - a
     - 0.15
     - 0.15
   * - b
     - 0.15
     - 0.30
   * - c
     - 0.30
     - 0.30
   * - d
     - 0.30
     - 0.42
   * - e
     - 0.42
     - 0.64
   * - f
     - 0.55
     - 0.84
   * - g
     - 0.74
     - 1.12

A hybrid candidate is named ``CIRCUIT-XY`` or ``CIRCUIT-XY-GROUP``. All its
inner devices are at level X and its output inverters at level Y, and the
named group (input inverters ``inv``, H_N inverter ``h`` or carry mux
``carry``) is raised to level e. A mirror candidate ``mirror28-XYZ`` has its
carry stage at X, its sum stage at Y and its output inverters at Z. A half
adder ``ha14h-XYZ`` or ``ha16h-XYZ`` has its input inverters at X, its XNOR
at Y and its outputs at Z, and ``ha14s-XY`` or ``ha16s-XY`` has its inner
gates at X and its output stages at Y.

The whole table follows. The figures are from ``python -m sprat.sizing`` at
commit 7e12413 (23 min 40 s on 8 cores), and the table was written from its
results by ``python -m sprat.sizing --report`` at commit c0b6f42. The kit
rows give the delay bars: S 282 ps and CO 281 ps for the full adders, S
136 ps and CO 125 ps for the half adder. No candidate's run failed.

===============  =================  ==  ========  ======  ==========  ==========  ===========  ==============  ======
candidate        cell               T   total fJ  own fJ  drivers fJ  worst S ps  worst CO ps  glitches S, CO
===============  =================  ==  ========  ======  ==========  ==========  ===========  ==============  ======
kit              study_kit_fa           3035      2275    761         282         281          12, 2
kitha            study_kit_ha           1798      1313    486         136         125          0, 0
hyb22-ae         sprat_fa_hyb_1     22  1257      679     578         269         232          0, 0            chosen
hyb22-ae-inv     sprat_fa_hyb_1     22  1467      747     720         233         239          0, 0
hyb22-ae-h       sprat_fa_hyb_1     22  1388      763     626         327         267          0, 0
hyb22-ae-carry   sprat_fa_hyb_1     22  1493      755     738         304         217          3, 4
hyb22-af         sprat_fa_hyb_1     22  1290      707     583         279         240          0, 0
hyb22-af-inv     sprat_fa_hyb_1     22  1500      774     725         240         246          0, 0
hyb22-af-h       sprat_fa_hyb_1     22  1421      790     630         336         274          0, 0
hyb22-af-carry   sprat_fa_hyb_1     22  1526      783     743         313         223          3, 4
hyb22-be         sprat_fa_hyb_1     22  1421      751     671         269         232          0, 4
hyb22-be-inv     sprat_fa_hyb_1     22  1582      800     782         242         236          0, 0
hyb22-be-h       sprat_fa_hyb_1     22  1525      818     708         306         253          3, 4
hyb22-be-carry   sprat_fa_hyb_1     22  1620      813     807         302         226          3, 8
hyb22-bf         sprat_fa_hyb_1     22  1454      778     676         275         238          0, 4
hyb22-bf-inv     sprat_fa_hyb_1     22  1614      827     787         245         241          0, 0
hyb22-bf-h       sprat_fa_hyb_1     22  1560      847     712         312         258          3, 4
hyb22-bf-carry   sprat_fa_hyb_1     22  1653      842     811         306         233          3, 8
hyb22-ce         sprat_fa_hyb_1     22  1621      840     781         314         262          0, 4
hyb22-ce-inv     sprat_fa_hyb_1     22  1732      871     861         276         264          0, 4
hyb22-ce-h       sprat_fa_hyb_1     22  1695      890     805         341         275          3, 4
hyb22-ce-carry   sprat_fa_hyb_1     22  1773      885     888         329         240          3, 8
hyb22-cf         sprat_fa_hyb_1     22  1655      869     786         318         268          0, 4
hyb22-cf-inv     sprat_fa_hyb_1     22  1765      900     866         279         270          0, 4
hyb22-cf-h       sprat_fa_hyb_1     22  1731      921     809         345         280          3, 4
hyb22-cf-carry   sprat_fa_hyb_1     22  1809      916     893         333         245          3, 8
hyb22-de         sprat_fa_hyb_1     22  1748      893     855         280         246          3, 4
hyb22-de-inv     sprat_fa_hyb_1     22  1826      914     912         265         247          0, 4
hyb22-de-h       sprat_fa_hyb_1     22  1802      930     873         293         250          3, 4
hyb22-de-carry   sprat_fa_hyb_1     22  1860      926     933         303         239          3, 8
hyb22-df         sprat_fa_hyb_1     22  1782      922     860         281         251          3, 4
hyb22-df-inv     sprat_fa_hyb_1     22  1859      942     917         265         252          0, 4
hyb22-df-h       sprat_fa_hyb_1     22  1838      961     877         294         255          3, 4
hyb22-df-carry   sprat_fa_hyb_1     22  1894      956     938         303         244          3, 8
hyb24-ae         sprat_fa_hyb_1     24  1309      1134    176         268         284          0, 0
hyb24-ae-inv     sprat_fa_hyb_1     24  1525      1205    320         232         218          0, 0
hyb24-ae-h       sprat_fa_hyb_1     24  1468      1259    210         326         337          0, 2
hyb24-ae-carry   sprat_fa_hyb_1     24  1489      1285    204         319         363          0, 0
hyb24-af         sprat_fa_hyb_1     24  1370      1190    181         285         298          0, 0
hyb24-af-inv     sprat_fa_hyb_1     24  1586      1261    325         241         226          0, 0
hyb24-af-h       sprat_fa_hyb_1     24  1522      1308    215         334         349          0, 2
hyb24-af-carry   sprat_fa_hyb_1     24  1552      1343    209         327         370          0, 0
hyb24-be         sprat_fa_hyb_1     24  1466      1225    241         274         297          0, 0
hyb24-be-inv     sprat_fa_hyb_1     24  1634      1277    357         240         243          0, 0
hyb24-be-h       sprat_fa_hyb_1     24  1581      1313    269         311         321          0, 0
hyb24-be-carry   sprat_fa_hyb_1     24  1612      1348    264         307         347          3, 0
hyb24-bf         sprat_fa_hyb_1     24  1527      1281    246         279         307          0, 0
hyb24-bf-inv     sprat_fa_hyb_1     24  1695      1333    362         245         248          0, 0
hyb24-bf-h       sprat_fa_hyb_1     24  1639      1365    273         316         329          0, 0
hyb24-bf-carry   sprat_fa_hyb_1     24  1675      1406    269         311         351          0, 0
hyb24-ce         sprat_fa_hyb_1     24  1650      1327    323         316         345          0, 0
hyb24-ce-inv     sprat_fa_hyb_1     24  1766      1360    406         272         271          0, 0
hyb24-ce-h       sprat_fa_hyb_1     24  1756      1413    343         343         360          0, 2
hyb24-ce-carry   sprat_fa_hyb_1     24  1764      1425    339         341         374          3, 0
hyb24-cf         sprat_fa_hyb_1     24  1711      1383    328         319         353          0, 0
hyb24-cf-inv     sprat_fa_hyb_1     24  1827      1416    411         277         276          0, 0
hyb24-cf-h       sprat_fa_hyb_1     24  1813      1465    348         346         368          0, 2
hyb24-cf-carry   sprat_fa_hyb_1     24  1827      1483    344         343         378          0, 0
hyb24-de         sprat_fa_hyb_1     24  1769      1396    373         282         314          0, 0
hyb24-de-inv     sprat_fa_hyb_1     24  1855      1419    435         258         275          0, 0
hyb24-de-h       sprat_fa_hyb_1     24  1829      1441    388         297         316          0, 0
hyb24-de-carry   sprat_fa_hyb_1     24  1851      1466    385         306         334          3, 0
hyb24-df         sprat_fa_hyb_1     24  1831      1453    378         282         318          0, 0
hyb24-df-inv     sprat_fa_hyb_1     24  1916      1476    440         260         277          0, 0
hyb24-df-h       sprat_fa_hyb_1     24  1890      1497    393         297         320          0, 0
hyb24-df-carry   sprat_fa_hyb_1     24  1915      1524    390         304         336          0, 0
hyb24b-ae        sprat_fa_hyb_1     24  1310      1132    178         266         254          0, 0
hyb24b-ae-inv    sprat_fa_hyb_1     24  1524      1203    321         236         207          0, 0
hyb24b-ae-h      sprat_fa_hyb_1     24  1466      1255    212         324         297          2, 0
hyb24b-ae-carry  sprat_fa_hyb_1     24  1495      1286    209         356         310          2, 0
hyb24b-af        sprat_fa_hyb_1     24  1369      1187    183         276         264          0, 0
hyb24b-af-inv    sprat_fa_hyb_1     24  1584      1258    326         243         213          0, 0
hyb24b-af-h      sprat_fa_hyb_1     24  1519      1302    217         333         307          2, 0
hyb24b-af-carry  sprat_fa_hyb_1     24  1553      1339    214         365         312          2, 0
hyb24b-be        sprat_fa_hyb_1     24  1464      1221    243         274         266          0, 0
hyb24b-be-inv    sprat_fa_hyb_1     24  1634      1275    359         246         227          0, 0
hyb24b-be-h      sprat_fa_hyb_1     24  1579      1308    271         306         286          0, 0
hyb24b-be-carry  sprat_fa_hyb_1     24  1612      1344    269         342         302          0, 0
hyb24b-bf        sprat_fa_hyb_1     24  1523      1275    248         278         273          0, 0
hyb24b-bf-inv    sprat_fa_hyb_1     24  1693      1329    364         250         231          0, 0
hyb24b-bf-h      sprat_fa_hyb_1     24  1633      1358    276         311         292          0, 0
hyb24b-bf-carry  sprat_fa_hyb_1     24  1671      1398    274         348         303          0, 0
hyb24b-ce        sprat_fa_hyb_1     24  1651      1325    326         321         308          0, 0
hyb24b-ce-inv    sprat_fa_hyb_1     24  1767      1358    409         285         254          0, 0
hyb24b-ce-h      sprat_fa_hyb_1     24  1756      1410    346         338         322          2, 0
hyb24b-ce-carry  sprat_fa_hyb_1     24  1769      1426    344         369         325          2, 0
hyb24b-cf        sprat_fa_hyb_1     24  1711      1380    331         325         314          0, 0
hyb24b-cf-inv    sprat_fa_hyb_1     24  1827      1413    414         288         257          0, 0
hyb24b-cf-h      sprat_fa_hyb_1     24  1811      1460    351         342         328          2, 0
hyb24b-cf-carry  sprat_fa_hyb_1     24  1828      1479    349         375         326          2, 0
hyb24b-de        sprat_fa_hyb_1     24  1768      1391    376         296         284          0, 0
hyb24b-de-inv    sprat_fa_hyb_1     24  1855      1417    438         273         255          0, 0
hyb24b-de-h      sprat_fa_hyb_1     24  1829      1437    392         291         287          2, 0
hyb24b-de-carry  sprat_fa_hyb_1     24  1852      1462    390         325         296          0, 0
hyb24b-df        sprat_fa_hyb_1     24  1828      1446    381         297         287          0, 0
hyb24b-df-inv    sprat_fa_hyb_1     24  1915      1472    443         273         256          0, 0
hyb24b-df-h      sprat_fa_hyb_1     24  1888      1491    397         292         289          0, 0
hyb24b-df-carry  sprat_fa_hyb_1     24  1911      1516    395         327         296          0, 0
hyb26-ae         sprat_fa_hyb_1     26  1382      1292    91          305         300          3, 0
hyb26-af         sprat_fa_hyb_1     26  1446      1355    91          317         313          3, 0
hyb26-be         sprat_fa_hyb_1     26  1568      1440    128         322         314          3, 0
hyb26-bf         sprat_fa_hyb_1     26  1630      1501    128         330         323          3, 1
hyb26-ce         sprat_fa_hyb_1     26  1793      1617    176         374         367          3, 4
hyb26-cf         sprat_fa_hyb_1     26  1858      1681    177         382         375          3, 4
hyb26-de         sprat_fa_hyb_1     26  1930      1724    206         349         333          3, 4
hyb26-df         sprat_fa_hyb_1     26  1998      1792    206         354         338          3, 4
hyb26h-ae        sprat_fa_hyb_1     26  1409      1245    164         274         281          0, 4
hyb26h-af        sprat_fa_hyb_1     26  1480      1312    169         295         293          0, 4
hyb26h-be        sprat_fa_hyb_1     26  1593      1369    224         284         297          0, 4
hyb26h-bf        sprat_fa_hyb_1     26  1669      1440    229         294         306          0, 8
hyb26h-ce        sprat_fa_hyb_1     26  1821      1522    299         314         338          0, 8
hyb26h-cf        sprat_fa_hyb_1     26  1904      1600    304         322         346          0, 8
hyb26h-de        sprat_fa_hyb_1     26  1949      1604    345         301         313          3, 8
hyb26h-df        sprat_fa_hyb_1     26  2031      1681    350         305         318          3, 8
mirror28-bae     sprat_fa_mirror_1  28  1288      1083    205         280         196          0, 0            chosen
mirror28-baf     sprat_fa_mirror_1  28  1350      1145    205         305         201          0, 0
mirror28-bbe     sprat_fa_mirror_1  28  1354      1110    245         273         205          0, 0
mirror28-bbf     sprat_fa_mirror_1  28  1417      1172    245         294         209          0, 0
mirror28-bce     sprat_fa_mirror_1  28  1430      1139    291         302         214          0, 0
mirror28-bcf     sprat_fa_mirror_1  28  1493      1202    291         322         218          0, 0
mirror28-bde     sprat_fa_mirror_1  28  1487      1166    322         296         222          0, 0
mirror28-bdf     sprat_fa_mirror_1  28  1552      1230    322         316         224          0, 0
mirror28-dae     sprat_fa_mirror_1  28  1388      1118    269         286         193          0, 0
mirror28-daf     sprat_fa_mirror_1  28  1449      1180    269         308         195          0, 0
mirror28-dbe     sprat_fa_mirror_1  28  1453      1144    308         272         196          0, 0
mirror28-dbf     sprat_fa_mirror_1  28  1515      1207    308         290         197          0, 0
mirror28-dce     sprat_fa_mirror_1  28  1527      1173    354         306         203          0, 0
mirror28-dcf     sprat_fa_mirror_1  28  1591      1237    354         324         203          0, 0
mirror28-dde     sprat_fa_mirror_1  28  1586      1201    385         279         209          0, 0
mirror28-ddf     sprat_fa_mirror_1  28  1650      1265    385         293         208          0, 0
mirror28-eae     sprat_fa_mirror_1  28  1498      1152    346         279         172          0, 0
mirror28-eaf     sprat_fa_mirror_1  28  1560      1214    346         298         171          0, 0
mirror28-ebe     sprat_fa_mirror_1  28  1563      1178    385         264         174          0, 0
mirror28-ebf     sprat_fa_mirror_1  28  1625      1240    385         279         173          0, 0
mirror28-ece     sprat_fa_mirror_1  28  1638      1208    431         297         179          0, 0
mirror28-ecf     sprat_fa_mirror_1  28  1701      1271    431         311         177          0, 0
mirror28-ede     sprat_fa_mirror_1  28  1695      1234    462         266         181          0, 0
mirror28-edf     sprat_fa_mirror_1  28  1759      1297    462         276         178          0, 0
mirror28-fae     sprat_fa_mirror_1  28  1607      1185    422         273         165          0, 0
mirror28-faf     sprat_fa_mirror_1  28  1669      1247    422         290         161          0, 0
mirror28-fbe     sprat_fa_mirror_1  28  1672      1212    460         258         167          0, 0
mirror28-fbf     sprat_fa_mirror_1  28  1734      1274    460         271         163          0, 0
mirror28-fce     sprat_fa_mirror_1  28  1748      1242    506         295         170          0, 0
mirror28-fcf     sprat_fa_mirror_1  28  1811      1305    506         307         167          0, 0
mirror28-fde     sprat_fa_mirror_1  28  1805      1268    537         258         172          0, 0
mirror28-fdf     sprat_fa_mirror_1  28  1868      1331    537         266         168          0, 0
ha14h-aae        sprat_ha_1         14  1258      1116    142         220         160          0, 0
ha14h-aaf        sprat_ha_1         14  1377      1218    159         244         172          0, 0
ha14h-aag        sprat_ha_1         14  1547      1364    183         280         191          0, 0
ha14h-ade        sprat_ha_1         14  1350      1156    194         240         171          0, 0
ha14h-adf        sprat_ha_1         14  1472      1260    212         260         182          0, 0
ha14h-adg        sprat_ha_1         14  1645      1408    237         291         201          0, 0
ha14h-afe        sprat_ha_1         14  1507      1225    282         272         201          0, 0
ha14h-aff        sprat_ha_1         14  1634      1333    301         287         207          0, 0
ha14h-afg        sprat_ha_1         14  1816      1488    328         312         219          0, 0
ha14h-dae        sprat_ha_1         14  1340      1146    194         174         131          0, 0
ha14h-daf        sprat_ha_1         14  1457      1247    210         187         134          0, 0
ha14h-dag        sprat_ha_1         14  1621      1387    234         208         143          0, 0
ha14h-dde        sprat_ha_1         14  1428      1184    244         182         138          0, 0
ha14h-ddf        sprat_ha_1         14  1546      1286    261         191         141          0, 0
ha14h-ddg        sprat_ha_1         14  1713      1428    285         209         149          0, 0
ha14h-dfe        sprat_ha_1         14  1578      1249    329         197         150          0, 0
ha14h-dff        sprat_ha_1         14  1699      1353    347         203         152          0, 0
ha14h-dfg        sprat_ha_1         14  1870      1498    372         216         161          0, 0
ha14h-eae        sprat_ha_1         14  1404      1170    234         153         120          0, 0
ha14h-eaf        sprat_ha_1         14  1521      1270    250         161         116          0, 0
ha14h-eag        sprat_ha_1         14  1684      1411    273         176         119          0, 0
ha14h-ede        sprat_ha_1         14  1488      1205    283         156         126          0, 0
ha14h-edf        sprat_ha_1         14  1606      1307    299         161         122          0, 0
ha14h-edg        sprat_ha_1         14  1771      1449    323         172         124          0, 0
ha14h-efe        sprat_ha_1         14  1634      1267    367         164         135          0, 0
ha14h-eff        sprat_ha_1         14  1754      1370    384         166         131          0, 0
ha14h-efg        sprat_ha_1         14  1923      1515    408         173         134          0, 0
ha16h-aae        sprat_ha_1         16  1274      1221    53          234         168          0, 0
ha16h-aaf        sprat_ha_1         16  1392      1339    53          258         177          0, 0
ha16h-afe        sprat_ha_1         16  1487      1396    92          284         200          0, 0
ha16h-aff        sprat_ha_1         16  1607      1515    92          299         207          0, 0
ha16h-eae        sprat_ha_1         16  1494      1345    149         179         131          0, 0
ha16h-eaf        sprat_ha_1         16  1610      1461    149         188         128          0, 0
ha16h-efe        sprat_ha_1         16  1708      1522    185         197         138          0, 0
ha16h-eff        sprat_ha_1         16  1826      1640    185         199         135          0, 0
ha14s-ae         sprat_ha_1         14  1145      1035    111         197         148          0, 0
ha14s-af         sprat_ha_1         14  1204      1094    111         209         149          0, 0
ha14s-ag         sprat_ha_1         14  1287      1176    111         234         154          0, 0
ha14s-ce         sprat_ha_1         14  1348      1137    211         193         168          0, 0
ha14s-cf         sprat_ha_1         14  1410      1199    211         197         164          0, 0
ha14s-cg         sprat_ha_1         14  1494      1283    211         210         164          0, 0
ha14s-ee         sprat_ha_1         14  1617      1274    343         166         138          0, 0
ha14s-ef         sprat_ha_1         14  1680      1336    343         163         131          0, 0
ha14s-eg         sprat_ha_1         14  1766      1423    343         166         126          0, 0
ha14s-fe         sprat_ha_1         14  1824      1378    446         162         138          0, 0
ha14s-ff         sprat_ha_1         14  1887      1441    446         157         130          0, 0
ha14s-fg         sprat_ha_1         14  1974      1528    446         157         124          0, 0
ha16s-bd         sprat_ha_1         16  1320      1046    274         153         147          0, 0
ha16s-be         sprat_ha_1         16  1498      1160    338         152         135          0, 0
ha16s-bf         sprat_ha_1         16  1672      1270    402         159         137          0, 0
ha16s-bg         sprat_ha_1         16  1917      1426    491         171         145          0, 0
ha16s-dd         sprat_ha_1         16  1447      1097    350         155         134          0, 0
ha16s-de         sprat_ha_1         16  1629      1213    416         143         125          0, 0
ha16s-df         sprat_ha_1         16  1803      1324    478         145         124          0, 0
ha16s-dg         sprat_ha_1         16  2048      1480    568         153         129          0, 0
ha16s-ed         sprat_ha_1         16  1597      1154    444         158         135          0, 0
ha16s-ee         sprat_ha_1         16  1779      1270    509         140         117          0, 0
ha16s-ef         sprat_ha_1         16  1952      1381    571         137         114          0, 0
ha16s-eg         sprat_ha_1         16  2195      1535    660         139         116          0, 0
ha16s-fd         sprat_ha_1         16  1743      1209    535         158         136          0, 0
ha16s-fe         sprat_ha_1         16  1924      1325    599         139         117          0, 0
ha16s-ff         sprat_ha_1         16  2096      1435    661         135         112          0, 0            chosen
ha16s-fg         sprat_ha_1         16  2338      1588    750         135         112          0, 0
===============  =================  ==  ========  ======  ==========  ==========  ===========  ==============  ======

3. Sizing on the layout
=======================

The schematic search left out the diffusion and wiring of the drawn cells,
which after extraction raised the hybrid adder's energy by two thirds and
both adders' delays by a third or more (section 5.1). The full adders are
therefore sized again by a second search, whose candidates are the layout
model of their own drawing, against the extracted kit composite in the same
run. ``make sizing`` runs it (``python -m sprat.sizing``), outside CI.

3.1 Layout model
----------------

A candidate's schematic is drawn by its cell's recipe (``sprat/cells/``),
and every device side gets the area and perimeter of the diffusion node that
the strip placer draws for it. A node's area and perimeter, gate edges
included, are shared equally by the device sides that touch it, as Magic's
extraction books them. The devices carry ``pre_layout=0``, as in the
extracted netlists. Every pair of nets gets the wiring capacitance of the
cell's floorplan, read from ``cells/CELL/wiring.csv``, which ``python -m
sprat.model wiring CELL`` writes from the cell's extracted netlist. A unit
test compares the model with ``signoff extract``, device by device and net by
net, at the drawn sizes and at a wider sizing drawn by the same recipe.

3.2 Batches
-----------

Each batch below was written into this report before it ran. Batch 1 first
ran at commit aa22521 on the wiring of the mirror adder as first drawn, and
chose mirror28-kie (1902 fJ, a delay figure of 0.983). The mirror recipe was
then reworked to draw every width of the batch, which moved some of its
tracks, and batch 1 ran again at commit 168af7d on the wiring of the redrawn
floorplan. The tables of section 3.4 are from that second run. A mirror
candidate ``mirror28-XYZ`` has its carry stage at level X, its sum stage at Y
and its output inverters at Z, with the levels of section 2 and these four
more.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12

   * - Level
     - NMOS W (um)
     - PMOS W (um)
   * - h
     - 0.22
     - 0.42
   * - i
     - 0.30
     - 0.55
   * - j
     - 0.36
     - 0.64
   * - k
     - 0.42
     - 0.74

The batches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 22 70

   * - Batch
     - Cell
     - Candidates
   * - 1
     - sprat_fa_mirror_1
     - carry stage b, h, i, j or k, sum stage a, b, h or i, output
       inverters e, f or g (60 candidates, on the wiring of the floorplan
       drawn at mirror28-bae)
   * - 2
     - sprat_fa_hyb_1
     - circuit hyb22 on the second floorplan (section 3.3): input inverters
       a, c or d, XNOR a or c, H_N inverter a, c or d, sum mux a or c, carry
       mux a or c, S inverter e (72 candidates, on the wiring of that
       floorplan drawn at hyb22-ae)
   * - 3
     - sprat_fa_hyb_1
     - batch 2 had no candidate within the kit composite's delay, so this
       batch tries the larger S inverter f with input inverters c or d, XNOR
       a or c, H_N inverter a or d, sum mux a or c and carry mux a or c (32
       candidates, same wiring)

A hybrid candidate ``hyb22-UVWXYZ`` has its input inverters at level U, the
XNOR's transmission gates at V, the H_N inverter at W, the sum mux at X, the
carry mux at Y and the S inverter at Z. The transmission gates of the second
floorplan take at most 0.30 um, and its inverters beside them at most 0.42 um
of PMOS, so the batch keeps to those widths.

3.3 Second floorplan of the hybrid adder
---------------------------------------

The first floorplan carried H, H_N and A between the rows in Metal2, about
4 fF on each of H and H_N, and its Metal2 crossed the VDD rail band
(architecture section 1.2). In the second floorplan the carry mux and the
XNOR share the A node in the upper row, with the A inverter beside the
XNOR's A_N node, and the sum mux shares the H_N node with the H_N inverter
in the lower row. Each pair of transmission gates takes its selects from
below or above through the VDD rail in poly: the carry mux's H column is
the H_N inverter's gate, the XNOR's B column is the B inverter's gate and
the sum mux's CI column is the CI inverter's gate, and H_N, B_N and CI_N
rise beside them. H leaves the XNOR in poly into the carry mux. Metal2 is
used twice, inside a row and clear of the rail bands: H over the sum mux to
its data node, and A over the XNOR to the A inverter's gate. The cell is
14 sites wide (50.803 um2), the area bound.

The extracted wiring of every net is listed below, summed over the
capacitors that touch it, for the first floorplan at hyb22-ae (commit
71323ea) and the second at the pick hyb22-dcdace (``signoff extract`` at
commit d1b5a92).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Net
     - First floorplan (fF)
     - Second floorplan (fF)
   * - A
     - 2.97
     - 1.39
   * - A_N
     - 0.62
     - 0.66
   * - B
     - 1.08
     - 1.52
   * - B_N
     - 1.83
     - 1.22
   * - CI
     - 1.65
     - 1.59
   * - CI_N
     - 1.90
     - 1.78
   * - CO
     - 0.91
     - 0.86
   * - H
     - 4.11
     - 2.66
   * - H_N
     - 3.94
     - 2.09
   * - S
     - 0.83
     - 0.43
   * - S_N
     - 1.56
     - 1.50
   * - VDD
     - 3.89
     - 3.67
   * - VSS
     - 4.03
     - 3.19

The mirror adder keeps its floorplan. Its extracted wiring at the pick
mirror28-kie against the first drawing at mirror28-bae is: A 3.01 (2.89)
fF, B 2.70 (2.83), CI 1.64 (1.77), CO 0.52 (0.58), CO_N 1.83 (1.73), S 0.56
(0.71), S_N 1.61 (1.62), P1 0.61 (0.43), N1 0.50 (0.48), P3 0.53 (0.53), N3
0.46 (0.52), VDD 2.96 (2.99) and VSS 2.82 (2.85), and the series nodes stay
below 0.02 fF.

3.4 Frontier and picks
----------------------

The candidates that no other candidate of the same cell beats on both
energy and delay figure are listed below, from the runs of batches 1 to 3
(commits 168af7d, 0b9b359 and ef12fb4) as ``python -m sprat.sizing --report
--frontier`` prints them. The delay
figure is the one of the locked rows, the larger of worst S over the kit
composite's worst S and worst CO over its worst CO, from
``sprat.study.delay_figure``. Section 9 lists every candidate.

============  =================  ==  ========  ======  ==========  ==========  ===========  ============  ==============  ======
candidate     cell               T   total fJ  own fJ  drivers fJ  worst S ps  worst CO ps  delay figure  glitches S, CO
============  =================  ==  ========  ======  ==========  ==========  ===========  ============  ==============  ======
kit           study_kit_fa           2847      2176    671         270         259          -             14, 4
hyb22-aaaaae  sprat_fa_hyb_1     22  1820      976     845         408         350          1.511         3, 4
hyb22-acaaae  sprat_fa_hyb_1     22  1868      998     870         405         339          1.499         5, 4
hyb22-caaaae  sprat_fa_hyb_1     22  1869      988     882         379         349          1.403         3, 4
hyb22-caaaaf  sprat_fa_hyb_1     22  1898      1013    885         377         354          1.396         3, 4
hyb22-dacaae  sprat_fa_hyb_1     22  1924      1016    907         362         357          1.377         3, 4
hyb22-dccaae  sprat_fa_hyb_1     22  1967      1037    931         363         342          1.343         3, 4
hyb22-dcdaae  sprat_fa_hyb_1     22  1976      1043    933         343         346          1.333         3, 4
hyb22-dcdace  sprat_fa_hyb_1     22  2040      1065    975         351         335          1.298         3, 10           chosen
mirror28-bae  sprat_fa_mirror_1  28  1579      1170    409         351         247          1.301         0, 0
mirror28-bbe  sprat_fa_mirror_1  28  1623      1189    434         330         249          1.221         0, 0
mirror28-ibe  sprat_fa_mirror_1  28  1709      1212    497         315         191          1.167         0, 0
mirror28-hhe  sprat_fa_mirror_1  28  1731      1231    500         313         217          1.161         0, 0
mirror28-jbe  sprat_fa_mirror_1  28  1742      1221    521         309         181          1.145         0, 0
mirror28-ihe  sprat_fa_mirror_1  28  1772      1239    533         292         194          1.081         0, 0
mirror28-jhe  sprat_fa_mirror_1  28  1805      1248    557         282         184          1.043         0, 0
mirror28-khe  sprat_fa_mirror_1  28  1840      1258    582         274         176          1.014         0, 0
mirror28-jie  sprat_fa_mirror_1  28  1877      1280    597         273         187          1.011         0, 0
mirror28-kie  sprat_fa_mirror_1  28  1911      1289    623         264         179          0.978         0, 0            chosen
============  =================  ==  ========  ======  ==========  ==========  ===========  ============  ==============  ======

The mirror adder meets the kit composite's delay at mirror28-kie (carry
stage 0.42 / 0.74 um, sum stage 0.30 / 0.55 um, output inverters 0.42 /
0.64 um), 1911 fJ under the model. No hybrid candidate of batches 2 and 3
reached it. The fastest, hyb22-dcdace, spends 2040 fJ at a delay figure of
1.298, and so the hybrid adder keeps it as the fastest candidate below the
kit's energy. At equal delay the hybrid adder spends more than the mirror
adder all along the frontier: at a delay figure of 1.30 it takes 2040 fJ
against 1579 fJ, 1.29 times as much.

Its CO sets the limit. On its worst step (A = 1, CI = 0, B rising) H rises
through the XNOR from the A driver, and then the A driver charges the four
load inverters through the carry mux, so CO waits on two transmission gates
in series behind one sg13g2_inv_1. Widening the carry mux from 0.15 to
0.30 um, the widest that the second floorplan draws, took at most 11 ps off
CO, while the kit composite's a21o_1 restores CO. S follows the A inverter and
the XNOR into H, then the sum mux and the S inverter; larger input and H_N
inverters took S from 408 to 343 ps, and the S inverter f (batch 3) took
a few more picoseconds off S but loaded S_N and slowed CO.

3.5 Cost of wiring on H and H_N
-------------------------------

The table below gives the change in the pick's figures under the model for
1 fF more on H or on H_N, to VSS, from ``python -m sprat.sizing --only
hyb22-dcdace --add H=1`` and ``--add H_N=1`` (commit d1b5a92).

.. list-table::
   :header-rows: 1
   :widths: 22 19 19 20 20

   * - Added
     - Total energy (fJ)
     - Drivers' share (fJ)
     - Worst S, CO (ps)
     - Delay figure
   * - none
     - 2040
     - 975
     - 351, 335
     - 1.298
   * - 1 fF on H
     - 2095 (+55)
     - 1004 (+29)
     - 372, 351 (+21, +16)
     - 1.378
   * - 1 fF on H_N
     - 2087 (+47)
     - 980 (+5)
     - 362, 347 (+11, +12)
     - 1.342

H is charged from the A driver through the XNOR's gates, so half of its cost
falls on the drivers; H_N is charged by the H_N inverter from the cell's own
supply. The 1.45 fF taken off H and 1.85 fF off H_N by the second floorplan
are worth about 170 fJ and, taken linearly, 0.2 of the delay figure at the
pick.

3.6 Model against extraction
----------------------------

The picks were drawn, extracted and run by the study (section 5). The model
gave hyb22-dcdace 2040 fJ, S 351 ps and CO 335 ps, and the extracted cell
gave 2023 fJ, 347 ps and 332 ps. The model gave mirror28-kie 1911 fJ, S 264
ps and CO 179 ps, and the extracted cell gave 1885 fJ, 264 ps and 180 ps. The
model's diffusion equals Magic's device by device, and its wiring is the
floorplan's table, drawn at hyb22-ae and mirror28-bae; the extracted picks
carry 0.8 % and 1.4 % less energy than the model gave them.

4. Chosen designs
=================

The searches chose the candidates below. Their schematics are
``cells/CELL/CELL.cdl``, written by ``python -m sprat.sizing --cdl CANDIDATE
CELL``, and a unit test holds each file equal to its candidate.

.. list-table::
   :header-rows: 1
   :widths: 20 16 6 58

   * - Cell
     - Candidate
     - T
     - Sizes (NMOS / PMOS W in um, L = 0.13 um)
   * - sprat_fa_hyb_1
     - hyb22-dcdace
     - 22
     - A, B and CI inverters 0.30 / 0.42, XNOR 0.30 / 0.30, H_N inverter
       0.30 / 0.42, sum mux 0.15 / 0.15, carry mux 0.30 / 0.30, S inverter
       0.42 / 0.64
   * - sprat_fa_mirror_1
     - mirror28-kie
     - 28
     - carry stage 0.42 / 0.74, sum stage 0.30 / 0.55, output inverters
       0.42 / 0.64
   * - sprat_ha_1
     - ha16s-ff
     - 16
     - NOR 0.55 / 1.68 (series PMOS), AOI21 1.10 (series NMOS) and 0.55 /
       1.68, NAND 1.10 (series NMOS) / 0.84, CO inverter 0.55 / 0.84

The full adders come from the layout search of section 3 and the half adder
from the schematic search of section 2, which section 5 gives after
extraction. The least-energy candidate of the schematic search with
restoring outputs, hyb24b-ae (1310 fJ, S 266 ps, CO 254 ps on schematics),
is the starting point of sprat_fa_hyb_2.

No half adder built on the hybrid XNOR reached the kit's delay on the
schematics: the fastest, ha14h-eae, took 153 ps on S against 136 ps. Only
ha16s-ff and ha16s-fg met both bars (ha16s-ef missed S by under 1 ps), and
the chosen ha16s-ff spends 17 % more than the two kit cells.

5. Results at the typical corner
================================

The tables in this section are from ``make study`` (``python -m
sprat.study``, then ``python -m sprat.study report``) at commit d1b5a92.
Every cell of the bench, the sprat adders included, is the netlist that
``signoff extract`` writes from its layout.

The full adders are compared below. The study printed ``energy_ratio`` =
1.0733, ``hybrid_delay_ratio`` = 1.2871 and ``mirror_delay_ratio`` =
0.9772, so the mirror adder meets the kit composite's delay, and the hybrid
adder misses the specification's energy row (0.999), its stretch row (0.75)
and its delay row (1.0).

=================  ======  ==========  ========  ========  =============  ==========  ======
cell               own fJ  drivers fJ  total fJ  loads fJ  worst ps       glitches    PDP fJ
=================  ======  ==========  ========  ========  =============  ==========  ======
sprat_fa_hyb_1     1058    965         2023      770       S 347, CO 332  S 3, CO 6   3.91
sprat_fa_mirror_1  1289    596         1885      538       S 264, CO 180  S 0, CO 0   2.76
study_kit_fa       2176    671         2847      601       S 270, CO 259  S 14, CO 4  4.27
=================  ======  ==========  ========  ========  =============  ==========  ======

The ratios to the kit composite are 0.711 for the hybrid adder and 0.662 for
the mirror adder. The hybrid adder's drivers deliver 965 fJ against 596 fJ
for the mirror adder, 449.8 fC of it through A, and its own supply 1058 fJ
against 1289 fJ. Its outputs glitched 9 times, against 20 in the first
floorplan.

5.1 First and second layouts
----------------------------

The table below sets the picks beside the first layouts, from ``make study``
at commit 71323ea, in which the adders had the sizes of the schematic
search (hyb22-ae, mirror28-bae) and the hybrid adder its first floorplan.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Cell
     - First total fJ
     - Second total fJ
     - First drivers fJ
     - Second drivers fJ
     - First worst S, CO ps
     - Second worst S, CO ps
   * - sprat_fa_hyb_1
     - 2090
     - 2023
     - 960
     - 965
     - 490, 426
     - 347, 332
   * - sprat_fa_mirror_1
     - 1569
     - 1885
     - 390
     - 596
     - 369, 245
     - 264, 180

The energy ratio fell from 1.332 to 1.073. The hybrid adder got faster by
143 ps on S at a little less energy, from its shorter H and H_N and wider
devices; the mirror adder met the kit's delay by spending 20 % more.

5.2 Pins and the other cells
----------------------------

The drivers' charge into each pin over the nine patterns is listed below. A
and CI of sprat_fa_hyb_1 and the data pins of sprat_mux2_tg_1 and
sprat_xnor2_hyb_1 are pass-through pins, whose drivers also charge what lies
behind the open gate, up to the load on the output.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Cell
     - Charge a pin (fC)
   * - sprat_fa_hyb_1
     - A 449.8, B 82.7, CI 271.8
   * - sprat_fa_mirror_1
     - A 184.7, B 183.2, CI 129.0
   * - kit composite
     - A 188.1, B 182.0, CI 188.9
   * - sprat_ha_1
     - A 264.3, B 267.4
   * - kit half adder
     - A 190.2, B 170.8
   * - sprat_xnor2_hyb_1
     - A 471.2, B 129.6
   * - sg13g2_xnor2_1
     - A 128.8, B 116.8
   * - sg13g2_xor2_1
     - A 127.6, B 111.2
   * - sprat_mux2_tg_1
     - D0 258.6, D1 278.3, S 128.6
   * - sg13g2_mux2_1
     - A0 66.6, A1 84.7, S 127.4

The half adder is compared below with sg13g2_xor2_1 beside sg13g2_and2_1
(ratio 1.278). It spends 28 % more than the kit cells and is 13 ps slower on
S.

============  ======  ==========  ========  ========  =============  =========  ======
cell          own fJ  drivers fJ  total fJ  loads fJ  worst ps       glitches   PDP fJ
============  ======  ==========  ========  ========  =============  =========  ======
sprat_ha_1    1533    638         2171      502       S 146, CO 114  S 0, CO 0  1.76
study_kit_ha  1266    433         1699      514       S 133, CO 115  S 0, CO 0  1.26
============  ======  ==========  ========  ========  =============  =========  ======

The two leaves are compared below with the kit's cells of the same function.
Their layouts are unchanged, and so are their figures. sprat_xnor2_hyb_1
spends 19 % more than sg13g2_xnor2_1 at the same worst delay, and
sprat_mux2_tg_1 spends 23 % less than sg13g2_mux2_1 at about half its delay.
Both sprat leaves put most of their energy on their drivers.

=================  ======  ==========  ========  ========  ========  ========  ======
cell               own fJ  drivers fJ  total fJ  loads fJ  worst ps  glitches  PDP fJ
=================  ======  ==========  ========  ========  ========  ========  ======
sprat_xnor2_hyb_1  521     721         1242      338       Y 109     Y 0       0.76
sg13g2_xnor2_1     752     295         1047      306       Y 109     Y 0       0.64
sg13g2_xor2_1      779     287         1066      318       X 129     X 0       0.77
=================  ======  ==========  ========  ========  ========  ========  ======

===============  ======  ==========  ========  ========  ========  ========  ======
cell             own fJ  drivers fJ  total fJ  loads fJ  worst ps  glitches  PDP fJ
===============  ======  ==========  ========  ========  ========  ========  ======
sprat_mux2_tg_1  152     799         950       274       Y 93      Y 0       0.49
sg13g2_mux2_1    895     334         1229      245       X 177     X 0       1.21
===============  ======  ==========  ========  ========  ========  ========  ======

6. Delay matrices
=================

Each matrix below has the vector before the step as its row and the vector
after it as its column, with the inputs in the order A, B, CI (A, B for the
half adders). NA marks a step that leaves the output unchanged. The figures
are from the same run as section 5.

The S matrix of sprat_fa_hyb_1 is below, in ps.

====  ===  ===  ===  ===  ===  ===  ===  ===
from  000  001  010  011  100  101  110  111
====  ===  ===  ===  ===  ===  ===  ===  ===
000   *    130  210  NA   287  NA   NA   126
001   190  *    NA   283  NA   346  176  NA
010   345  NA   *    199  NA   197  277  NA
011   NA   330  181  *    202  NA   NA   265
100   347  NA   NA   198  *    199  305  NA
101   NA   333  179  NA   190  *    NA   293
110   NA   135  196  NA   257  NA   *    130
111   254  NA   NA   273  NA   321  180  *
====  ===  ===  ===  ===  ===  ===  ===  ===

The CO matrix of sprat_fa_hyb_1 is below, in ps.

====  ===  ===  ===  ===  ===  ===  ===  ===
from  000  001  010  011  100  101  110  111
====  ===  ===  ===  ===  ===  ===  ===  ===
000   *    NA   NA   214  NA   127  89   96
001   NA   *    NA   221  NA   109  116  85
010   NA   NA   *    111  NA   120  305  216
011   77   263  79   *    80   NA   NA   NA
100   NA   NA   NA   117  *    113  332  235
101   80   266  83   NA   79   *    NA   NA
110   108  132  198  NA   280  NA   *    NA
111   152  116  166  NA   237  NA   NA   *
====  ===  ===  ===  ===  ===  ===  ===  ===

The S matrix of sprat_fa_mirror_1 is below, in ps.

====  ===  ===  ===  ===  ===  ===  ===  ===
from  000  001  010  011  100  101  110  111
====  ===  ===  ===  ===  ===  ===  ===  ===
000   *    168  174  NA   181  NA   NA   195
001   224  *    NA   259  NA   253  254  NA
010   227  NA   *    243  NA   236  256  NA
011   NA   260  247  *    241  NA   NA   227
100   233  NA   NA   238  *    241  256  NA
101   NA   259  240  NA   250  *    NA   219
110   NA   257  261  NA   264  NA   *    222
111   183  NA   NA   181  NA   171  173  *
====  ===  ===  ===  ===  ===  ===  ===  ===

The CO matrix of sprat_fa_mirror_1 is below, in ps.

====  ===  ===  ===  ===  ===  ===  ===  ===
from  000  001  010  011  100  101  110  111
====  ===  ===  ===  ===  ===  ===  ===  ===
000   *    NA   NA   165  NA   166  180  114
001   NA   *    NA   171  NA   171  174  116
010   NA   NA   *    156  NA   155  173  109
011   105  176  161  *    148  NA   NA   NA
100   NA   NA   NA   151  *    159  175  111
101   104  174  153  NA   162  *    NA   NA
110   110  173  172  NA   170  NA   *    NA
111   112  178  162  NA   160  NA   NA   *
====  ===  ===  ===  ===  ===  ===  ===  ===

The S matrix of the kit composite adder is below, in ps.

====  ===  ===  ===  ===  ===  ===  ===  ===
from  000  001  010  011  100  101  110  111
====  ===  ===  ===  ===  ===  ===  ===  ===
000   *    270  130  NA   266  NA   NA   130
001   219  *    NA   87   NA   199  86   NA
010   115  NA   *    223  NA   116  217  NA
011   NA   104  205  *    104  NA   NA   187
100   222  NA   NA   86   *    197  87   NA
101   NA   243  135  NA   235  *    NA   130
110   NA   104  208  NA   104  NA   *    183
111   141  NA   NA   193  NA   116  186  *
====  ===  ===  ===  ===  ===  ===  ===  ===

The CO matrix of the kit composite adder is below, in ps.

====  ===  ===  ===  ===  ===  ===  ===  ===
from  000  001  010  011  100  101  110  111
====  ===  ===  ===  ===  ===  ===  ===  ===
000   *    NA   NA   259  NA   170  252  171
001   NA   *    NA   115  NA   155  114  141
010   NA   NA   *    250  NA   167  244  173
011   119  117  231  *    117  NA   NA   NA
100   NA   NA   NA   114  *    157  115  145
101   137  163  161  NA   169  *    NA   NA
110   119  117  234  NA   117  NA   *    NA
111   138  164  167  NA   168  NA   NA   *
====  ===  ===  ===  ===  ===  ===  ===  ===

The S matrix of sprat_ha_1 is below, in ps.

====  ===  ===  ===  ==
from  00   01   10   11
====  ===  ===  ===  ==
00    *    145  146  NA
01    135  *    NA   92
10    139  NA   *    90
11    NA   97   96   *
====  ===  ===  ===  ==

The CO matrix of sprat_ha_1 is below, in ps.

====  ==  ===  ===  ===
from  00  01   10   11
====  ==  ===  ===  ===
00    *   NA   NA   114
01    NA  *    NA   110
10    NA  NA   *    106
11    84  114  108  *
====  ==  ===  ===  ===

The S matrix of the kit half adder is below, in ps.

====  ===  ===  ===  ==
from  00   01   10   11
====  ===  ===  ===  ==
00    *    133  130  NA
01    112  *    NA   88
10    115  NA   *    85
11    NA   104  98   *
====  ===  ===  ===  ==

The CO matrix of the kit half adder is below, in ps.

====  ==  ==  ==  ===
from  00  01  10  11
====  ==  ==  ==  ===
00    *   NA  NA  115
01    NA  *   NA  100
10    NA  NA  *   102
11    65  81  86  *
====  ==  ==  ==  ===

7. Slow corner
==============

The tables below are from ``make study CORNER=ss`` (``python -m sprat.study
--corner ss``, every cell extracted) at commit d1b5a92. Both adders were
sized at tt. At ss the ratio of the hybrid adder to the mirror adder is
1.083, the hybrid adder's delay figure 1.397 and the mirror adder's 0.9997,
so the mirror adder keeps the kit composite's delay there as well, by
0.1 ps. No specification row bounds delay at ss.

=================  ======  ==========  ========  ========  =============  ==========  ======
cell               own fJ  drivers fJ  total fJ  loads fJ  worst ps       glitches    PDP fJ
=================  ======  ==========  ========  ========  =============  ==========  ======
sprat_fa_hyb_1     841     765         1606      587       S 596, CO 541  S 3, CO 10  5.32
sprat_fa_mirror_1  1017    466         1483      429       S 427, CO 291  S 0, CO 0   3.51
study_kit_fa       1728    521         2249      476       S 427, CO 414  S 14, CO 4  5.33
=================  ======  ==========  ========  ========  =============  ==========  ======

============  ======  ==========  ========  ========  =============  =========  ======
cell          own fJ  drivers fJ  total fJ  loads fJ  worst ps       glitches   PDP fJ
============  ======  ==========  ========  ========  =============  =========  ======
sprat_ha_1    1219    498         1717      409       S 232, CO 183  S 0, CO 0  2.22
study_kit_ha  1004    337         1340      413       S 209, CO 183  S 0, CO 0  1.56
============  ======  ==========  ========  ========  =============  =========  ======

=================  ======  ==========  ========  ========  ========  ========  ======
cell               own fJ  drivers fJ  total fJ  loads fJ  worst ps  glitches  PDP fJ
=================  ======  ==========  ========  ========  ========  ========  ======
sprat_xnor2_hyb_1  421     570         991       263       Y 174     Y 0       0.96
sg13g2_xnor2_1     596     229         825       247       Y 175     Y 0       0.80
sg13g2_xor2_1      619     222         841       252       X 203     X 0       0.95
=================  ======  ==========  ========  ========  ========  ========  ======

===============  ======  ==========  ========  ========  ========  ========  ======
cell             own fJ  drivers fJ  total fJ  loads fJ  worst ps  glitches  PDP fJ
===============  ======  ==========  ========  ========  ========  ========  ======
sprat_mux2_tg_1  123     632         754       215       Y 148     Y 0       0.62
sg13g2_mux2_1    714     258         972       201       X 283     X 0       1.53
===============  ======  ==========  ========  ========  ========  ========  ======

8. Checks of the figures
========================

Each kind of figure was compared once with a hand calculation or a second
simulation by the tests in ``tests/test_study.py``, on a cell made of one
sg13g2_inv_1 with 50 fF on its input and 200 fF on its output.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Figure
     - Compared with
     - Result
   * - drivers' share and charge a pin
     - 20 rises of A into 52 fF (the capacitor and the inverter's gate):
       1498 fJ and 1248 fC
     - 1574 fJ and 1312 fC, within the 10 % that the test allows
   * - own energy
     - 20 rises of the output into 210 fF (the capacitor and four load
       gates): 6048 fJ
     - 6254 fJ, within 10 %
   * - own energy and loads
     - a second run of one A cycle with a 1 ps step, times 20
     - within the 5 % that the test allows
   * - delay
     - a second run of one A cycle with ``meas``, where the two edges differ
       by 11 %
     - A rise 612 against 618 ps, A fall 689 against 689 ps, within 2 %
   * - glitch count
     - planted waveforms: one pulse past VDD/2, and one bump to 45 % of VDD
     - one glitch and none
   * - average power and PDP
     - planted figures: 1260 fJ and a 50 ps delay
     - 7 uW and 0.35 fJ
   * - layout model (energy, delays)
     - the picks drawn, extracted and run by the study (section 3.6)
     - energy within 1.4 %, worst S and CO within 4 ps
   * - layout model (diffusion, wiring)
     - ``signoff extract`` of each adder at its drawn sizes and at a wider
       sizing, by the tests in ``tests/test_model.py``
     - diffusion equal device by device within 1 %; wiring within 0.15 fF
       and 10 % a net, except CI of the mirror adder at mirror28-kig (1.45
       against 1.82 fF), which stands as an expected failure and a row of
       ``signoff/pending``
   * - delay figure
     - S and CO planted in both orders, at and just past the bar, by
       ``tests/test_study.py``
     - the larger ratio in both orders

9. Layout candidates
====================

Every candidate of the layout batches is listed below, from the runs of
batches 1 to 3 (commits 168af7d, 0b9b359 and ef12fb4) as ``python -m
sprat.sizing --report`` prints them, with the kit composite's figures of the
same runs. No candidate's run failed.

============  =================  ==  ========  ======  ==========  ==========  ===========  ============  ==============  ======
candidate     cell               T   total fJ  own fJ  drivers fJ  worst S ps  worst CO ps  delay figure  glitches S, CO
============  =================  ==  ========  ======  ==========  ==========  ===========  ============  ==============  ======
kit           study_kit_fa           2847      2176    671         270         259          -             14, 4
mirror28-bae  sprat_fa_mirror_1  28  1579      1170    409         351         247          1.301         0, 0
mirror28-baf  sprat_fa_mirror_1  28  1626      1217    409         356         245          1.320         0, 0
mirror28-bag  sprat_fa_mirror_1  28  1694      1286    409         376         248          1.394         0, 0
mirror28-bbe  sprat_fa_mirror_1  28  1623      1189    434         330         249          1.221         0, 0
mirror28-bbf  sprat_fa_mirror_1  28  1670      1236    434         339         247          1.257         0, 0
mirror28-bbg  sprat_fa_mirror_1  28  1738      1304    434         362         250          1.341         0, 0
mirror28-bhe  sprat_fa_mirror_1  28  1693      1223    470         351         254          1.301         0, 0
mirror28-bhf  sprat_fa_mirror_1  28  1742      1272    470         361         251          1.338         0, 0
mirror28-bhg  sprat_fa_mirror_1  28  1812      1342    470         385         252          1.426         0, 0
mirror28-bie  sprat_fa_mirror_1  28  1774      1264    510         347         263          1.284         0, 0
mirror28-bif  sprat_fa_mirror_1  28  1827      1316    510         355         259          1.316         0, 0
mirror28-big  sprat_fa_mirror_1  28  1903      1392    510         377         260          1.395         1, 0
mirror28-hae  sprat_fa_mirror_1  28  1624      1185    439         356         213          1.319         0, 0
mirror28-haf  sprat_fa_mirror_1  28  1671      1232    439         367         209          1.360         0, 0
mirror28-hag  sprat_fa_mirror_1  28  1740      1301    439         388         209          1.438         0, 0
mirror28-hbe  sprat_fa_mirror_1  28  1666      1202    464         330         215          1.224         0, 0
mirror28-hbf  sprat_fa_mirror_1  28  1713      1249    464         339         211          1.256         0, 0
mirror28-hbg  sprat_fa_mirror_1  28  1781      1317    464         357         211          1.324         0, 0
mirror28-hhe  sprat_fa_mirror_1  28  1731      1231    500         313         217          1.161         0, 0
mirror28-hhf  sprat_fa_mirror_1  28  1778      1278    500         320         213          1.184         0, 0
mirror28-hhg  sprat_fa_mirror_1  28  1846      1346    500         337         213          1.250         0, 0
mirror28-hie  sprat_fa_mirror_1  28  1808      1268    540         308         223          1.142         0, 0
mirror28-hif  sprat_fa_mirror_1  28  1858      1318    540         313         217          1.161         0, 0
mirror28-hig  sprat_fa_mirror_1  28  1929      1388    540         329         216          1.219         0, 0
mirror28-iae  sprat_fa_mirror_1  28  1667      1195    472         352         189          1.303         0, 0
mirror28-iaf  sprat_fa_mirror_1  28  1714      1242    472         357         184          1.322         0, 0
mirror28-iag  sprat_fa_mirror_1  28  1782      1310    472         370         183          1.370         0, 0
mirror28-ibe  sprat_fa_mirror_1  28  1709      1212    497         315         191          1.167         0, 0
mirror28-ibf  sprat_fa_mirror_1  28  1756      1258    497         322         186          1.192         0, 0
mirror28-ibg  sprat_fa_mirror_1  28  1822      1325    497         337         184          1.249         0, 0
mirror28-ihe  sprat_fa_mirror_1  28  1772      1239    533         292         194          1.081         0, 0
mirror28-ihf  sprat_fa_mirror_1  28  1819      1286    533         296         188          1.097         0, 0
mirror28-ihg  sprat_fa_mirror_1  28  1886      1352    533         308         186          1.140         0, 0
mirror28-iie  sprat_fa_mirror_1  28  1846      1272    573         284         198          1.051         0, 0
mirror28-iif  sprat_fa_mirror_1  28  1894      1320    573         286         191          1.060         0, 0
mirror28-iig  sprat_fa_mirror_1  28  1962      1388    573         298         188          1.103         0, 0
mirror28-jae  sprat_fa_mirror_1  28  1700      1204    496         352         180          1.304         0, 0
mirror28-jaf  sprat_fa_mirror_1  28  1747      1251    496         357         174          1.323         0, 0
mirror28-jag  sprat_fa_mirror_1  28  1814      1318    496         370         171          1.370         0, 0
mirror28-jbe  sprat_fa_mirror_1  28  1742      1221    521         309         181          1.145         0, 0
mirror28-jbf  sprat_fa_mirror_1  28  1788      1267    521         311         176          1.153         0, 0
mirror28-jbg  sprat_fa_mirror_1  28  1855      1334    521         324         173          1.200         0, 0
mirror28-jhe  sprat_fa_mirror_1  28  1805      1248    557         282         184          1.043         0, 0
mirror28-jhf  sprat_fa_mirror_1  28  1851      1294    557         285         178          1.055         0, 0
mirror28-jhg  sprat_fa_mirror_1  28  1918      1361    557         295         175          1.092         0, 0
mirror28-jie  sprat_fa_mirror_1  28  1877      1280    597         273         187          1.011         0, 0
mirror28-jif  sprat_fa_mirror_1  28  1924      1327    597         274         180          1.016         0, 0
mirror28-jig  sprat_fa_mirror_1  28  1991      1394    597         284         177          1.053         0, 0
mirror28-kae  sprat_fa_mirror_1  28  1735      1214    521         352         171          1.305         0, 0
mirror28-kaf  sprat_fa_mirror_1  28  1782      1261    521         357         165          1.324         0, 0
mirror28-kag  sprat_fa_mirror_1  28  1849      1328    521         370         162          1.371         0, 0
mirror28-kbe  sprat_fa_mirror_1  28  1777      1231    546         309         173          1.146         0, 0
mirror28-kbf  sprat_fa_mirror_1  28  1824      1277    546         312         167          1.154         0, 0
mirror28-kbg  sprat_fa_mirror_1  28  1890      1344    546         320         163          1.185         0, 0
mirror28-khe  sprat_fa_mirror_1  28  1840      1258    582         274         176          1.014         0, 0
mirror28-khf  sprat_fa_mirror_1  28  1886      1304    582         276         169          1.021         0, 0
mirror28-khg  sprat_fa_mirror_1  28  1953      1370    582         284         165          1.053         0, 0
mirror28-kie  sprat_fa_mirror_1  28  1911      1289    623         264         179          0.978         0, 0            chosen
mirror28-kif  sprat_fa_mirror_1  28  1958      1335    623         264         171          0.978         0, 0
mirror28-kig  sprat_fa_mirror_1  28  2025      1402    623         273         167          1.010         0, 0
hyb22-aaaaae  sprat_fa_hyb_1     22  1820      976     845         408         350          1.511         3, 4
hyb22-aaaace  sprat_fa_hyb_1     22  1889      1000    889         418         341          1.550         5, 8
hyb22-aaacae  sprat_fa_hyb_1     22  1860      999     861         420         362          1.555         3, 4
hyb22-aaacce  sprat_fa_hyb_1     22  1929      1023    905         430         353          1.594         3, 8
hyb22-aacaae  sprat_fa_hyb_1     22  1858      1001    857         423         357          1.569         5, 4
hyb22-aacace  sprat_fa_hyb_1     22  1928      1026    902         434         347          1.606         5, 8
hyb22-aaccae  sprat_fa_hyb_1     22  1897      1024    873         435         368          1.612         5, 4
hyb22-aaccce  sprat_fa_hyb_1     22  1967      1049    918         445         358          1.650         5, 8
hyb22-aadaae  sprat_fa_hyb_1     22  1870      1010    860         428         361          1.587         5, 4
hyb22-aadace  sprat_fa_hyb_1     22  1938      1035    904         438         351          1.624         5, 10
hyb22-aadcae  sprat_fa_hyb_1     22  1909      1034    875         440         373          1.630         3, 4
hyb22-aadcce  sprat_fa_hyb_1     22  1977      1058    919         450         363          1.667         5, 6
hyb22-acaaae  sprat_fa_hyb_1     22  1868      998     870         405         339          1.499         5, 4
hyb22-acaace  sprat_fa_hyb_1     22  1936      1022    914         415         340          1.536         5, 8
hyb22-acacae  sprat_fa_hyb_1     22  1907      1021    886         415         350          1.539         3, 4
hyb22-acacce  sprat_fa_hyb_1     22  1975      1045    930         425         352          1.575         5, 8
hyb22-accaae  sprat_fa_hyb_1     22  1906      1023    882         419         342          1.551         5, 4
hyb22-accace  sprat_fa_hyb_1     22  1974      1047    926         428         332          1.587         5, 10
hyb22-acccae  sprat_fa_hyb_1     22  1944      1046    898         429         352          1.591         5, 4
hyb22-acccce  sprat_fa_hyb_1     22  2012      1070    942         439         343          1.626         5, 8
hyb22-acdaae  sprat_fa_hyb_1     22  1917      1032    885         423         346          1.569         5, 4
hyb22-acdace  sprat_fa_hyb_1     22  1984      1056    928         433         336          1.604         5, 10
hyb22-acdcae  sprat_fa_hyb_1     22  1955      1055    900         434         357          1.608         5, 4
hyb22-acdcce  sprat_fa_hyb_1     22  2022      1079    943         444         346          1.643         5, 10
hyb22-caaaae  sprat_fa_hyb_1     22  1869      988     882         379         349          1.403         3, 4
hyb22-caaace  sprat_fa_hyb_1     22  1936      1011    925         394         340          1.460         3, 4
hyb22-caacae  sprat_fa_hyb_1     22  1909      1012    898         389         361          1.441         0, 4
hyb22-caacce  sprat_fa_hyb_1     22  1976      1035    941         404         352          1.497         3, 4
hyb22-cacaae  sprat_fa_hyb_1     22  1906      1012    894         388         356          1.436         3, 4
hyb22-cacace  sprat_fa_hyb_1     22  1973      1035    938         396         346          1.469         5, 10
hyb22-caccae  sprat_fa_hyb_1     22  1945      1035    910         398         368          1.473         3, 4
hyb22-caccce  sprat_fa_hyb_1     22  2012      1059    953         406         358          1.506         3, 8
hyb22-cadaae  sprat_fa_hyb_1     22  1916      1020    896         392         360          1.453         3, 4
hyb22-cadace  sprat_fa_hyb_1     22  1983      1043    939         401         350          1.485         3, 6
hyb22-cadcae  sprat_fa_hyb_1     22  1956      1044    912         402         372          1.489         3, 4
hyb22-cadcce  sprat_fa_hyb_1     22  2022      1067    955         411         362          1.522         3, 6
hyb22-ccaaae  sprat_fa_hyb_1     22  1914      1008    906         381         335          1.410         3, 4
hyb22-ccaace  sprat_fa_hyb_1     22  1979      1031    949         396         326          1.465         3, 8
hyb22-ccacae  sprat_fa_hyb_1     22  1953      1032    922         390         346          1.447         3, 4
hyb22-ccacce  sprat_fa_hyb_1     22  2019      1054    964         405         337          1.501         3, 4
hyb22-cccaae  sprat_fa_hyb_1     22  1950      1032    918         378         341          1.399         5, 4
hyb22-cccace  sprat_fa_hyb_1     22  2016      1055    961         386         330          1.430         5, 10
hyb22-ccccae  sprat_fa_hyb_1     22  1988      1055    933         386         351          1.432         3, 4
hyb22-ccccce  sprat_fa_hyb_1     22  2054      1078    976         395         340          1.462         5, 8
hyb22-ccdaae  sprat_fa_hyb_1     22  1960      1040    920         382         345          1.415         3, 4
hyb22-ccdace  sprat_fa_hyb_1     22  2025      1062    962         390         334          1.445         5, 6
hyb22-ccdcae  sprat_fa_hyb_1     22  1999      1063    935         390         355          1.447         3, 4
hyb22-ccdcce  sprat_fa_hyb_1     22  2064      1086    978         399         345          1.476         3, 6
hyb22-daaaae  sprat_fa_hyb_1     22  1889      994     895         380         350          1.408         3, 4
hyb22-daaace  sprat_fa_hyb_1     22  1955      1017    939         396         341          1.465         3, 8
hyb22-daacae  sprat_fa_hyb_1     22  1929      1018    911         390         362          1.446         3, 4
hyb22-daacce  sprat_fa_hyb_1     22  1995      1040    955         406         353          1.502         3, 4
hyb22-dacaae  sprat_fa_hyb_1     22  1924      1016    907         362         357          1.377         3, 4
hyb22-dacace  sprat_fa_hyb_1     22  1991      1040    951         376         347          1.395         3, 10
hyb22-daccae  sprat_fa_hyb_1     22  1963      1040    923         368         369          1.421         3, 4
hyb22-daccce  sprat_fa_hyb_1     22  2030      1064    967         383         359          1.419         3, 8
hyb22-dadaae  sprat_fa_hyb_1     22  1932      1023    909         358         361          1.393         3, 4
hyb22-dadace  sprat_fa_hyb_1     22  1998      1046    952         366         351          1.355         3, 6
hyb22-dadcae  sprat_fa_hyb_1     22  1972      1047    925         367         373          1.439         3, 4
hyb22-dadcce  sprat_fa_hyb_1     22  2038      1070    968         374         363          1.401         3, 6
hyb22-dcaaae  sprat_fa_hyb_1     22  1933      1014    919         382         336          1.415         3, 4
hyb22-dcaace  sprat_fa_hyb_1     22  1998      1037    962         397         327          1.470         3, 8
hyb22-dcacae  sprat_fa_hyb_1     22  1973      1038    935         392         347          1.451         3, 4
hyb22-dcacce  sprat_fa_hyb_1     22  2038      1060    978         407         338          1.506         3, 8
hyb22-dccaae  sprat_fa_hyb_1     22  1967      1037    931         363         342          1.343         3, 4
hyb22-dccace  sprat_fa_hyb_1     22  2033      1060    974         377         331          1.397         3, 10
hyb22-dcccae  sprat_fa_hyb_1     22  2007      1060    946         369         352          1.368         3, 4
hyb22-dcccce  sprat_fa_hyb_1     22  2073      1083    989         383         341          1.420         3, 10
hyb22-dcdaae  sprat_fa_hyb_1     22  1976      1043    933         343         346          1.333         3, 4
hyb22-dcdace  sprat_fa_hyb_1     22  2040      1065    975         351         335          1.298         3, 10           chosen
hyb22-dcdcae  sprat_fa_hyb_1     22  2015      1067    948         350         356          1.373         3, 4
hyb22-dcdcce  sprat_fa_hyb_1     22  2080      1089    991         357         346          1.332         3, 6
hyb22-caaaaf  sprat_fa_hyb_1     22  1898      1013    885         377         354          1.396         3, 4
hyb22-caaacf  sprat_fa_hyb_1     22  1966      1037    929         392         345          1.453         3, 4
hyb22-caacaf  sprat_fa_hyb_1     22  1938      1037    901         386         367          1.429         3, 4
hyb22-caaccf  sprat_fa_hyb_1     22  2006      1061    945         401         358          1.486         3, 4
hyb22-cadaaf  sprat_fa_hyb_1     22  1946      1046    900         389         366          1.441         3, 4
hyb22-cadacf  sprat_fa_hyb_1     22  2014      1071    943         397         356          1.472         3, 6
hyb22-cadcaf  sprat_fa_hyb_1     22  1986      1071    915         397         378          1.472         3, 4
hyb22-cadccf  sprat_fa_hyb_1     22  2054      1095    958         406         368          1.503         3, 6
hyb22-ccaaaf  sprat_fa_hyb_1     22  1942      1033    909         379         340          1.403         3, 4
hyb22-ccaacf  sprat_fa_hyb_1     22  2009      1057    952         393         330          1.457         3, 4
hyb22-ccacaf  sprat_fa_hyb_1     22  1982      1057    925         387         351          1.435         3, 4
hyb22-ccaccf  sprat_fa_hyb_1     22  2048      1080    968         402         341          1.489         3, 4
hyb22-ccdaaf  sprat_fa_hyb_1     22  1989      1066    924         378         349          1.401         3, 4
hyb22-ccdacf  sprat_fa_hyb_1     22  2055      1090    966         386         339          1.431         5, 6
hyb22-ccdcaf  sprat_fa_hyb_1     22  2029      1090    939         386         360          1.428         3, 4
hyb22-ccdccf  sprat_fa_hyb_1     22  2095      1114    981         394         349          1.458         5, 6
hyb22-daaaaf  sprat_fa_hyb_1     22  1917      1018    898         378         355          1.401         3, 4
hyb22-daaacf  sprat_fa_hyb_1     22  1984      1042    942         393         346          1.457         3, 4
hyb22-daacaf  sprat_fa_hyb_1     22  1958      1043    915         387         368          1.434         3, 4
hyb22-daaccf  sprat_fa_hyb_1     22  2025      1067    958         402         359          1.490         3, 4
hyb22-dadaaf  sprat_fa_hyb_1     22  1962      1049    913         355         367          1.414         3, 4
hyb22-dadacf  sprat_fa_hyb_1     22  2029      1073    956         362         357          1.375         3, 6
hyb22-dadcaf  sprat_fa_hyb_1     22  2002      1074    928         362         379          1.460         3, 4
hyb22-dadccf  sprat_fa_hyb_1     22  2070      1098    972         369         369          1.421         3, 6
hyb22-dcaaaf  sprat_fa_hyb_1     22  1961      1039    922         380         341          1.407         3, 4
hyb22-dcaacf  sprat_fa_hyb_1     22  2027      1062    965         395         331          1.462         3, 8
hyb22-dcacaf  sprat_fa_hyb_1     22  2001      1063    938         389         352          1.440         3, 4
hyb22-dcaccf  sprat_fa_hyb_1     22  2068      1086    981         403         342          1.494         3, 8
hyb22-dcdaaf  sprat_fa_hyb_1     22  2005      1069    936         340         350          1.350         3, 4
hyb22-dcdacf  sprat_fa_hyb_1     22  2071      1092    978         347         340          1.309         3, 6
hyb22-dcdcaf  sprat_fa_hyb_1     22  2045      1093    952         345         361          1.391         3, 4
hyb22-dcdccf  sprat_fa_hyb_1     22  2111      1117    994         352         350          1.349         3, 6
============  =================  ==  ========  ======  ==========  ==========  ===========  ============  ==============  ======
