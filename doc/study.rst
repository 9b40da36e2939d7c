=================
sprat adder study
=================

The adder study measures the energy and delay of the sprat adders and leaves
beside the kit cells that they replace. It repeats the test bench of the
hybrid-adder paper (section III) with the kit's own cells around the cell
under test, sized the three central adders on their schematics, and now runs
their extracted layouts. Its adder deck is the sign-off bench ``study``,
which prints ``energy_ratio`` for the specification row ``hybrid_energy``.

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

The search runs a fixed list of 207 candidates through the bench at tt, each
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

Each batch below was written into this report before it ran. A mirror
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

3. Chosen designs
=================

The search chose the three candidates below. Their schematics are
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
     - hyb22-ae
     - 22
     - every device 0.15 / 0.15, S inverter 0.42 / 0.64
   * - sprat_fa_mirror_1
     - mirror28-bae
     - 28
     - carry stage 0.15 / 0.30, sum stage 0.15 / 0.15, output inverters
       0.42 / 0.64
   * - sprat_ha_1
     - ha16s-ff
     - 16
     - NOR 0.55 / 1.68 (series PMOS), AOI21 1.10 (series NMOS) and 0.55 /
       1.68, NAND 1.10 (series NMOS) / 0.84, CO inverter 0.55 / 0.84

On the schematics, the hybrid adder meets the kit's delay at the smallest
devices of the list, with 13 ps of slack on S and 49 ps on CO, and neither
output glitched. No candidate of the search carried wiring or the diffusion
of a layout, and section 4.1 gives the chosen three after extraction.
Hybrid candidates with larger inner devices or a raised carry mux glitched up
to eight times on CO. The mirror adder's choice has 2 ps of slack on S. The
least-energy candidate with restoring outputs, hyb24b-ae
(1310 fJ, S 266 ps, CO 254 ps), is 4 % above the chosen hybrid adder and 2 %
above the mirror adder. It is the starting point of sprat_fa_hyb_2.

No half adder built on the hybrid XNOR reached the kit's delay: the fastest,
ha14h-eae, took 153 ps on S against 136 ps. Only ha16s-ff and ha16s-fg met
both bars (ha16s-ef missed S by under 1 ps), and the chosen ha16s-ff spends
17 % more than the two kit cells.

4. Results at the typical corner
================================

The tables in this section are from ``make study`` (``python -m
sprat.study``, then ``python -m sprat.study report``) at commit 71323ea.
Every cell of the bench, the sprat adders included, is the netlist that
``signoff extract`` writes from its layout.

The full adders are compared below. The same deck, run by ``signoff run
signoff/sprat.toml`` at commit 71323ea, gave ``energy_ratio`` = 1.3320, so
the hybrid adder misses the specification's 0.999 and the stretch row's 0.75.

=================  ======  ==========  ========  ========  =============  ==========  ======
cell               own fJ  drivers fJ  total fJ  loads fJ  worst ps       glitches    PDP fJ
=================  ======  ==========  ========  ========  =============  ==========  ======
sprat_fa_hyb_1     1131    960         2090      929       S 490, CO 426  S 8, CO 12  5.69
sprat_fa_mirror_1  1180    390         1569      554       S 369, CO 245  S 0, CO 0   3.22
study_kit_fa       2176    671         2847      601       S 270, CO 259  S 14, CO 4  4.27
=================  ======  ==========  ========  ========  =============  ==========  ======

The ratios are 1.332 for the hybrid adder over the mirror adder, 0.734 for the
hybrid adder over the kit composite and 0.551 for the mirror adder over the
kit composite. Both sprat adders are slower than the kit composite, on S by
220 and 99 ps, and the hybrid adder's outputs glitched 20 times.

4.1 Schematics and layouts
--------------------------

The table below sets the extracted figures beside those of the schematics,
which are from ``python -m sprat.study --mode schematic`` at the same commit
(kit cells and inverters extracted in both runs). On the schematics the ratio
was 0.976.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Cell
     - Schematic total fJ
     - Extracted total fJ
     - Schematic drivers fJ
     - Extracted drivers fJ
     - Schematic worst S, CO ps
     - Extracted worst S, CO ps
   * - sprat_fa_hyb_1
     - 1257
     - 2090
     - 578
     - 960
     - 269, 232
     - 490, 426
   * - sprat_fa_mirror_1
     - 1288
     - 1569
     - 205
     - 390
     - 280, 196
     - 369, 245
   * - sprat_ha_1
     - 2096
     - 2171
     - 661
     - 638
     - 135, 112
     - 146, 114

The hybrid adder gains 833 fJ from its layout and the mirror adder 281 fJ.
The sizes were chosen on schematics, where no wiring loads a node, and the
hybrid adder was sized to the smallest devices of the list. In its extracted
netlist H and H_N each carry about 4 fF of wiring (Metal2 across both rows
and the poly of the gate crossings between its transmission gates), which
0.15 um devices charge and which A and CI charge through the open gates. Its
drivers' share rose by 382 fJ, the slow H and H_N let both muxes conduct at
once, and the glitches on S and CO follow. The mirror adder keeps its series
nodes in uncontacted diffusion and runs its wiring in Metal1 and poly in 10
sites, against 13 for the hybrid adder.

4.2 Pins and the other cells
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
     - A 497.9, B 53.9, CI 247.9
   * - sprat_fa_mirror_1
     - A 116.3, B 124.2, CI 84.4
   * - study_kit_fa
     - A 188.1, B 182.0, CI 188.9
   * - sprat_ha_1
     - A 264.3, B 267.4
   * - study_kit_ha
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

5. Delay matrices
=================

Each matrix below has the vector before the step as its row and the vector
after it as its column, with the inputs in the order A, B, CI (A, B for the
half adders). NA marks a step that leaves the output unchanged. The figures
are from the same run as section 4.

The S matrix of sprat_fa_hyb_1 is below, in ps.

====  ===  ===  ===  ===  ===  ===  ===  ===
from  000  001  010  011  100  101  110  111
====  ===  ===  ===  ===  ===  ===  ===  ===
000   *    131  223  NA   320  NA   NA   130
001   209  *    NA   404  NA   483  200  NA
010   444  NA   *    237  NA   230  318  NA
011   NA   448  213  *    243  NA   NA   351
100   457  NA   NA   239  *    237  350  NA
101   NA   462  210  NA   226  *    NA   378
110   NA   122  220  NA   316  NA   *    131
111   285  NA   NA   411  NA   490  189  *
====  ===  ===  ===  ===  ===  ===  ===  ===

The CO matrix of sprat_fa_hyb_1 is below, in ps.

====  ===  ===  ===  ===  ===  ===  ===  ===
from  000  001  010  011  100  101  110  111
====  ===  ===  ===  ===  ===  ===  ===  ===
000   *    NA   NA   262  NA   152  120  134
001   NA   *    NA   267  NA   131  159  119
010   NA   NA   *    139  NA   143  397  289
011   94   344  94   *    93   NA   NA   NA
100   NA   NA   NA   149  *    140  425  308
101   95   359  97   NA   94   *    NA   NA
110   122  146  298  NA   426  NA   *    NA
111   168  129  255  NA   374  NA   NA   *
====  ===  ===  ===  ===  ===  ===  ===  ===

The S matrix of sprat_fa_mirror_1 is below, in ps.

====  ===  ===  ===  ===  ===  ===  ===  ===
from  000  001  010  011  100  101  110  111
====  ===  ===  ===  ===  ===  ===  ===  ===
000   *    169  164  NA   174  NA   NA   178
001   354  *    NA   346  NA   339  331  NA
010   343  NA   *    333  NA   321  335  NA
011   NA   319  297  *    291  NA   NA   212
100   369  NA   NA   326  *    328  335  NA
101   NA   319  292  NA   298  *    NA   203
110   NA   315  311  NA   309  NA   *    207
111   300  NA   NA   263  NA   247  251  *
====  ===  ===  ===  ===  ===  ===  ===  ===

The CO matrix of sprat_fa_mirror_1 is below, in ps.

====  ===  ===  ===  ===  ===  ===  ===  ===
from  000  001  010  011  100  101  110  111
====  ===  ===  ===  ===  ===  ===  ===  ===
000   *    NA   NA   173  NA   176  188  117
001   NA   *    NA   179  NA   180  176  118
010   NA   NA   *    166  NA   163  180  113
011   131  237  217  *    208  NA   NA   NA
100   NA   NA   NA   158  *    169  180  113
101   131  237  213  NA   217  *    NA   NA
110   136  234  230  NA   225  NA   *    NA
111   140  245  223  NA   218  NA   NA   *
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

6. Slow corner
==============

The tables below are from ``python -m sprat.study --corner ss`` (every cell
extracted) and ``python -m sprat.study --corner ss --mode schematic`` (every
cell under test as a schematic), both at commit 71323ea. After extraction
the ratio of the hybrid adder to the mirror adder is 1.353, against 0.986 on
the schematics. Both adders were sized at tt, and at ss both are slower on S
than the kit composite: 902 and 680 ps against 427 ps.

The first group of tables has every cell extracted.

=================  ======  ==========  ========  ========  =============  ==========  ======
cell               own fJ  drivers fJ  total fJ  loads fJ  worst ps       glitches    PDP fJ
=================  ======  ==========  ========  ========  =============  ==========  ======
sprat_fa_hyb_1     907     762         1669      719       S 902, CO 780  S 8, CO 12  8.36
sprat_fa_mirror_1  927     306         1233      439       S 680, CO 401  S 0, CO 0   4.66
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

The second group has every cell under test as a schematic.

=================  ======  ==========  ========  ========  =============  ==========  ======
cell               own fJ  drivers fJ  total fJ  loads fJ  worst ps       glitches    PDP fJ
=================  ======  ==========  ========  ========  =============  ==========  ======
sprat_fa_hyb_1     532     448         979       525       S 486, CO 407  S 0, CO 0   2.65
sprat_fa_mirror_1  842     152         993       431       S 489, CO 314  S 0, CO 0   2.70
study_kit_fa       1795    581         2375      466       S 440, CO 444  S 12, CO 2  5.86
=================  ======  ==========  ========  ========  =============  ==========  ======

============  ======  ==========  ========  ========  =============  =========  ======
cell          own fJ  drivers fJ  total fJ  loads fJ  worst ps       glitches   PDP fJ
============  ======  ==========  ========  ========  =============  =========  ======
sprat_ha_1    1138    506         1644      407       S 212, CO 177  S 0, CO 0  1.94
study_kit_ha  1038    371         1409      415       S 211, CO 196  S 0, CO 0  1.66
============  ======  ==========  ========  ========  =============  =========  ======

7. Checks of the figures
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

8. Targets
==========

The specification row ``hybrid_energy`` asks for an energy ratio of at most
0.999 at tt, judged on extracted netlists. The layouts give 1.332, so the row
is missed by 33 %, and the stretch row (0.75) by more. Both are rows of
``signoff/pending``. On the schematics the ratio was 0.976, and the loss
comes from the hybrid adder's wiring and diffusion, which the sizing search
never saw (section 4.1). Both full adders are also slower than the kit
composite after extraction, at tt and at ss, and the half adder spends 28 %
more than the kit cells it replaces. These misses are rows of
``signoff/pending`` as well. The next steps are a sizing search on netlists
that carry the layout's diffusion and an estimate of its wiring, and a
floorplan of the hybrid adder that keeps H and H_N short.
