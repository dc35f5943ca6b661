Crossings
=========

This file is written by ``make crossings`` (``benches/crossings.py``), which runs each block's shortest bench
once at every corner of ``benches/crossings.toml`` with ``signoff sim`` and tabulates what the benches print.
The crossings combine the specification's ranges in ways that the three locked corners leave out: fast devices
at low supply and slow devices at high supply at both temperature ends, the skewed sf and fs processes at both
supply and temperature ends, and slow and fast devices with the opposite MIM capacitance. They gate nothing in
CI. Drawn cells are simulated from their extracted netlists where their layout key is set, the rest from the
schematic. A limit in a column is the block's budget from the architecture, and a figure outside it is marked.
The first run found two misses, the CDAC's settling at fs, 1.62 V and -40 C and the buffer's gain at fs, 1.98 V
and 105 C. Both were mended, and the design review and the design failures describe them.

Misses
------

- none

CDAC
----

+----------------+--------------------+---------------------------------+------------------------------+------------------+
| Crossing       | settling 25 ns, mV | settling 12.5 ns for 40 MHz, mV | break-before-make overlap, % | sample error, mV |
+================+====================+=================================+==============================+==================+
| limit          | at most 0.29       | at most 0.29                    | at most 1                    | at most 0.29     |
+----------------+--------------------+---------------------------------+------------------------------+------------------+
| ff_1v62_hot    | 0.0007             | 0.0047                          | 8.9e-05                      | 0.00182          |
+----------------+--------------------+---------------------------------+------------------------------+------------------+
| ss_1v98_cold   | 0.002              | 0.1141                          | 3.358e-15                    | 0.0003397        |
+----------------+--------------------+---------------------------------+------------------------------+------------------+
| ss_1v62_hot    | 0.0012             | 0.0105                          | 4.247e-07                    | 0.001133         |
+----------------+--------------------+---------------------------------+------------------------------+------------------+
| ff_1v98_cold   | 0.0002             | 0.0048                          | 2.161e-11                    | 0.0004544        |
+----------------+--------------------+---------------------------------+------------------------------+------------------+
| sf_1v62_cold   | 0.0011             | 0.0097                          | 1.324e-12                    | 0.0001134        |
+----------------+--------------------+---------------------------------+------------------------------+------------------+
| sf_1v62_hot    | 0.001              | 0.0035                          | 1.898e-06                    | 0.002043         |
+----------------+--------------------+---------------------------------+------------------------------+------------------+
| sf_1v98_cold   | 0.0015             | 0.0494                          | 1.489e-13                    | 0.0002267        |
+----------------+--------------------+---------------------------------+------------------------------+------------------+
| sf_1v98_hot    | 0.0011             | 0.004                           | 7.89e-08                     | 0.001362         |
+----------------+--------------------+---------------------------------+------------------------------+------------------+
| fs_1v62_cold   | 0.0004             | 0.1521                          | 1.805e-11                    | 0.0001134        |
+----------------+--------------------+---------------------------------+------------------------------+------------------+
| fs_1v62_hot    | 0.0004             | 0.0016                          | 2.089e-05                    | 0.001022         |
+----------------+--------------------+---------------------------------+------------------------------+------------------+
| fs_1v98_cold   | 0.0003             | 0.0053                          | 8.983e-13                    | 0.0001134        |
+----------------+--------------------+---------------------------------+------------------------------+------------------+
| fs_1v98_hot    | 0.0004             | 0.0063                          | 2.078e-07                    | 0.001249         |
+----------------+--------------------+---------------------------------+------------------------------+------------------+
| ss_lowcap_cold | 0.0006             | 0.0282                          | 1.286e-13                    | 0.0004544        |
+----------------+--------------------+---------------------------------+------------------------------+------------------+
| ff_highcap_hot | 0.0009             | 0.0083                          | 1.453e-06                    | 0.0007933        |
+----------------+--------------------+---------------------------------+------------------------------+------------------+

Booster
-------

+----------------+------------------------+---------------------+----------------+
| Crossing       | switch Vgs in track, V | droop over 2 us, mV | largest Vgs, V |
+================+========================+=====================+================+
| limit          | at least 0.9           | at most 100         | at most 1.98   |
+----------------+------------------------+---------------------+----------------+
| ff_1v62_hot    | 1.404                  | 1.321               | 1.427          |
+----------------+------------------------+---------------------+----------------+
| ss_1v98_cold   | 1.789                  | 0.47                | 1.803          |
+----------------+------------------------+---------------------+----------------+
| ss_1v62_hot    | 1.452                  | 0.801               | 1.49           |
+----------------+------------------------+---------------------+----------------+
| ff_1v98_cold   | 1.736                  | 0.571               | 1.741          |
+----------------+------------------------+---------------------+----------------+
| sf_1v62_cold   | 1.435                  | 0.459               | 1.45           |
+----------------+------------------------+---------------------+----------------+
| sf_1v62_hot    | 1.431                  | 0.987               | 1.463          |
+----------------+------------------------+---------------------+----------------+
| sf_1v98_cold   | 1.766                  | 0.45                | 1.774          |
+----------------+------------------------+---------------------+----------------+
| sf_1v98_hot    | 1.761                  | 1.054               | 1.783          |
+----------------+------------------------+---------------------+----------------+
| fs_1v62_cold   | 1.434                  | 0.607               | 1.455          |
+----------------+------------------------+---------------------+----------------+
| fs_1v62_hot    | 1.429                  | 1.002               | 1.462          |
+----------------+------------------------+---------------------+----------------+
| fs_1v98_cold   | 1.764                  | 0.588               | 1.772          |
+----------------+------------------------+---------------------+----------------+
| fs_1v98_hot    | 1.759                  | 0.973               | 1.779          |
+----------------+------------------------+---------------------+----------------+
| ss_lowcap_cold | 1.411                  | 0.613               | 1.43           |
+----------------+------------------------+---------------------+----------------+
| ff_highcap_hot | 1.782                  | 1.138               | 1.81           |
+----------------+------------------------+---------------------+----------------+

Comparator
----------

+----------------+--------------------+------------------------+
| Crossing       | second-pair weight | decision at 0.5 mV, ns |
+================+====================+========================+
| limit          | 0.5 to 0.8         | at most 20             |
+----------------+--------------------+------------------------+
| ff_1v62_hot    | 0.7368             | 0.8143                 |
+----------------+--------------------+------------------------+
| ss_1v98_cold   | 0.6071             | 1.441                  |
+----------------+--------------------+------------------------+
| ss_1v62_hot    | 0.7042             | 1.272                  |
+----------------+--------------------+------------------------+
| ff_1v98_cold   | 0.6397             | 0.8365                 |
+----------------+--------------------+------------------------+
| sf_1v62_cold   | 0.6669             | 1.106                  |
+----------------+--------------------+------------------------+
| sf_1v62_hot    | 0.7564             | 0.8971                 |
+----------------+--------------------+------------------------+
| sf_1v98_cold   | 0.6632             | 0.8207                 |
+----------------+--------------------+------------------------+
| sf_1v98_hot    | 0.7554             | 0.7315                 |
+----------------+--------------------+------------------------+
| fs_1v62_cold   | 0.5847             | 1.78                   |
+----------------+--------------------+------------------------+
| fs_1v62_hot    | 0.6838             | 1.206                  |
+----------------+--------------------+------------------------+
| fs_1v98_cold   | 0.583              | 1.586                  |
+----------------+--------------------+------------------------+
| fs_1v98_hot    | 0.6834             | 1.083                  |
+----------------+--------------------+------------------------+
| ss_lowcap_cold | 0.6088             | 1.704                  |
+----------------+--------------------+------------------------+
| ff_highcap_hot | 0.7343             | 0.7082                 |
+----------------+--------------------+------------------------+

FIA
---

+----------------+-------------------+-------------------+----------------------+
| Crossing       | trim code at 27 C | gain at that code | gain against 27 C, % |
+================+===================+===================+======================+
| limit          |                   |                   | at most 8            |
+----------------+-------------------+-------------------+----------------------+
| ff_1v62_hot    | 4                 | 7.604             | 3.77                 |
+----------------+-------------------+-------------------+----------------------+
| ss_1v98_cold   | 4                 | 7.41              | 6.209                |
+----------------+-------------------+-------------------+----------------------+
| ss_1v62_hot    | 4                 | 7.88              | 0.2663               |
+----------------+-------------------+-------------------+----------------------+
| ff_1v98_cold   | 4                 | 7.712             | 2.399                |
+----------------+-------------------+-------------------+----------------------+
| sf_1v62_cold   | 5                 | 7.764             | 3.314                |
+----------------+-------------------+-------------------+----------------------+
| sf_1v62_hot    | 5                 | 7.872             | 1.969                |
+----------------+-------------------+-------------------+----------------------+
| sf_1v98_cold   | 5                 | 7.578             | 5.629                |
+----------------+-------------------+-------------------+----------------------+
| sf_1v98_hot    | 5                 | 7.788             | 3.016                |
+----------------+-------------------+-------------------+----------------------+
| fs_1v62_cold   | 3                 | 7.899             | 1.252                |
+----------------+-------------------+-------------------+----------------------+
| fs_1v62_hot    | 3                 | 7.759             | 2.991                |
+----------------+-------------------+-------------------+----------------------+
| fs_1v98_cold   | 3                 | 7.797             | 2.519                |
+----------------+-------------------+-------------------+----------------------+
| fs_1v98_hot    | 3                 | 7.7               | 3.736                |
+----------------+-------------------+-------------------+----------------------+
| ss_lowcap_cold | 4                 | 7.768             | 3.27                 |
+----------------+-------------------+-------------------+----------------------+
| ff_highcap_hot | 5                 | 7.683             | 4.109                |
+----------------+-------------------+-------------------+----------------------+

FIA levels
----------

+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| Crossing       | reservoir bottom, lowest, V | pfet source over its well, V | pfet gate, lowest, V | pfet gate, highest, V |
+================+=============================+==============================+======================+=======================+
| limit          | at least -0.3               | at most 0.3                  | at least 0           | at most 0.4           |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| ff_1v62_hot    | -0.05544                    | -0.3353                      | 0.03573              | 0.21                  |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| ss_1v98_cold   | -0.04439                    | -0.1605                      | 0.04569              | 0.2162                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| ss_1v62_hot    | -0.04472                    | -0.273                       | 0.03927              | 0.2113                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| ff_1v98_cold   | -0.05908                    | -0.2137                      | 0.04399              | 0.2165                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| sf_1v62_cold   | -0.06121                    | -0.1443                      | 0.0437               | 0.2131                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| sf_1v62_hot    | -0.04887                    | -0.2667                      | 0.03982              | 0.2108                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| sf_1v98_cold   | -0.05815                    | -0.1574                      | 0.04191              | 0.2158                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| sf_1v98_hot    | -0.04849                    | -0.2597                      | 0.03911              | 0.2125                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| fs_1v62_cold   | -0.04957                    | -0.186                       | 0.04468              | 0.2153                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| fs_1v62_hot    | -0.05457                    | -0.3356                      | 0.03561              | 0.2111                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| fs_1v98_cold   | -0.04723                    | -0.197                       | 0.04335              | 0.2172                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| fs_1v98_hot    | -0.04787                    | -0.3411                      | 0.03479              | 0.2116                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| ss_lowcap_cold | -0.05786                    | -0.1526                      | 0.04437              | 0.216                 |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| ff_highcap_hot | -0.04955                    | -0.3465                      | 0.035                | 0.2119                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+

Loop filter
-----------

+----------------+--------+--------+--------+--------+
| Crossing       | a1     | b1     | a2     | b2     |
+================+========+========+========+========+
| limit          |        |        |        |        |
+----------------+--------+--------+--------+--------+
| ff_1v62_hot    | 0.8    | 0.137  | 0.4339 | 0.5696 |
+----------------+--------+--------+--------+--------+
| ss_1v98_cold   | 0.7979 | 0.1381 | 0.4317 | 0.5698 |
+----------------+--------+--------+--------+--------+
| ss_1v62_hot    | 0.7979 | 0.1385 | 0.4346 | 0.5703 |
+----------------+--------+--------+--------+--------+
| ff_1v98_cold   | 0.8014 | 0.1366 | 0.4321 | 0.5778 |
+----------------+--------+--------+--------+--------+
| sf_1v62_cold   | 0.7992 | 0.1375 | 0.4226 | 0.5728 |
+----------------+--------+--------+--------+--------+
| sf_1v62_hot    | 0.799  | 0.1377 | 0.4356 | 0.5701 |
+----------------+--------+--------+--------+--------+
| sf_1v98_cold   | 0.7992 | 0.1372 | 0.4348 | 0.5675 |
+----------------+--------+--------+--------+--------+
| sf_1v98_hot    | 0.7992 | 0.1373 | 0.4354 | 0.5706 |
+----------------+--------+--------+--------+--------+
| fs_1v62_cold   | 0.7991 | 0.1377 | 0.4307 | 0.5802 |
+----------------+--------+--------+--------+--------+
| fs_1v62_hot    | 0.7988 | 0.1378 | 0.4345 | 0.5749 |
+----------------+--------+--------+--------+--------+
| fs_1v98_cold   | 0.7989 | 0.1373 | 0.4342 | 0.5671 |
+----------------+--------+--------+--------+--------+
| fs_1v98_hot    | 0.8002 | 0.1378 | 0.4338 | 0.569  |
+----------------+--------+--------+--------+--------+
| ss_lowcap_cold | 0.7997 | 0.1366 | 0.4262 | 0.5704 |
+----------------+--------+--------+--------+--------+
| ff_highcap_hot | 0.7995 | 0.1385 | 0.4365 | 0.5679 |
+----------------+--------+--------+--------+--------+

Buffer
------

+----------------+------------------------+-------------------+------------------+
| Crossing       | gain over 0.1 to 0.3 V | phase margin, deg | bias current, uA |
+================+========================+===================+==================+
| limit          | at least 0.9           | at least 60       |                  |
+----------------+------------------------+-------------------+------------------+
| ff_1v62_hot    | 0.9955                 | 62.43             | 25.51            |
+----------------+------------------------+-------------------+------------------+
| ss_1v98_cold   | 0.9973                 | 69.16             | 46.97            |
+----------------+------------------------+-------------------+------------------+
| ss_1v62_hot    | 0.9959                 | 64.71             | 19.88            |
+----------------+------------------------+-------------------+------------------+
| ff_1v98_cold   | 0.9969                 | 66.57             | 57.81            |
+----------------+------------------------+-------------------+------------------+
| sf_1v62_cold   | 0.9877                 | 62.6              | 16.76            |
+----------------+------------------------+-------------------+------------------+
| sf_1v62_hot    | 0.9962                 | 63.26             | 19.75            |
+----------------+------------------------+-------------------+------------------+
| sf_1v98_cold   | 0.9974                 | 68.05             | 46.73            |
+----------------+------------------------+-------------------+------------------+
| sf_1v98_hot    | 0.9927                 | 68.31             | 42.25            |
+----------------+------------------------+-------------------+------------------+
| fs_1v62_cold   | 0.9956                 | 65.29             | 23.51            |
+----------------+------------------------+-------------------+------------------+
| fs_1v62_hot    | 0.995                  | 64.1              | 25.68            |
+----------------+------------------------+-------------------+------------------+
| fs_1v98_cold   | 0.9967                 | 67.83             | 57.89            |
+----------------+------------------------+-------------------+------------------+
| fs_1v98_hot    | 0.9825                 | 68.51             | 50.98            |
+----------------+------------------------+-------------------+------------------+
| ss_lowcap_cold | 0.9932                 | 63.15             | 17.79            |
+----------------+------------------------+-------------------+------------------+
| ff_highcap_hot | 0.9892                 | 68.9              | 52.19            |
+----------------+------------------------+-------------------+------------------+
