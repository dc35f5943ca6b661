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
| ff_1v62_hot    | 0.0015             | 0.0076                          | 9.262e-05                    | 0.001239         |
+----------------+--------------------+---------------------------------+------------------------------+------------------+
| ss_1v98_cold   | 0.003              | 0.1057                          | 3.658e-15                    | 0.0001125        |
+----------------+--------------------+---------------------------------+------------------------------+------------------+
| ss_1v62_hot    | 0.0027             | 0.0096                          | 4.488e-07                    | 0.0003376        |
+----------------+--------------------+---------------------------------+------------------------------+------------------+
| ff_1v98_cold   | 0.0009             | 0.0069                          | 2.458e-11                    | 0.0004506        |
+----------------+--------------------+---------------------------------+------------------------------+------------------+
| sf_1v62_cold   | 0.0021             | 0.0089                          | 1.449e-12                    | 0.0002251        |
+----------------+--------------------+---------------------------------+------------------------------+------------------+
| sf_1v62_hot    | 0.0023             | 0.0043                          | 2.028e-06                    | 0.001688         |
+----------------+--------------------+---------------------------------+------------------------------+------------------+
| sf_1v98_cold   | 0.0024             | 0.0433                          | 1.07e-13                     | 0.0005627        |
+----------------+--------------------+---------------------------------+------------------------------+------------------+
| sf_1v98_hot    | 0.0023             | 0.0044                          | 8.473e-08                    | 0.001013         |
+----------------+--------------------+---------------------------------+------------------------------+------------------+
| fs_1v62_cold   | 0.0018             | 0.1555                          | 1.653e-11                    | 0.0003377        |
+----------------+--------------------+---------------------------------+------------------------------+------------------+
| fs_1v62_hot    | 0.0016             | 0.0037                          | 2.121e-05                    | 0.0006756        |
+----------------+--------------------+---------------------------------+------------------------------+------------------+
| fs_1v98_cold   | 0.0015             | 0.0069                          | 9.633e-13                    | 0                |
+----------------+--------------------+---------------------------------+------------------------------+------------------+
| fs_1v98_hot    | 0.0016             | 0.0082                          | 2.104e-07                    | 0.001013         |
+----------------+--------------------+---------------------------------+------------------------------+------------------+
| ss_lowcap_cold | 0.0017             | 0.0278                          | 1.363e-13                    | 0.0004506        |
+----------------+--------------------+---------------------------------+------------------------------+------------------+
| ff_highcap_hot | 0.0024             | 0.0099                          | 1.734e-06                    | 0.0007876        |
+----------------+--------------------+---------------------------------+------------------------------+------------------+

Booster
-------

+----------------+------------------------+---------------------+----------------+
| Crossing       | switch Vgs in track, V | droop over 2 us, mV | largest Vgs, V |
+================+========================+=====================+================+
| limit          | at least 0.9           | at most 100         | at most 1.98   |
+----------------+------------------------+---------------------+----------------+
| ff_1v62_hot    | 1.403                  | 1.321               | 1.427          |
+----------------+------------------------+---------------------+----------------+
| ss_1v98_cold   | 1.789                  | 0.471               | 1.803          |
+----------------+------------------------+---------------------+----------------+
| ss_1v62_hot    | 1.452                  | 0.801               | 1.492          |
+----------------+------------------------+---------------------+----------------+
| ff_1v98_cold   | 1.736                  | 0.572               | 1.74           |
+----------------+------------------------+---------------------+----------------+
| sf_1v62_cold   | 1.435                  | 0.458               | 1.451          |
+----------------+------------------------+---------------------+----------------+
| sf_1v62_hot    | 1.431                  | 0.988               | 1.463          |
+----------------+------------------------+---------------------+----------------+
| sf_1v98_cold   | 1.766                  | 0.45                | 1.774          |
+----------------+------------------------+---------------------+----------------+
| sf_1v98_hot    | 1.761                  | 1.054               | 1.783          |
+----------------+------------------------+---------------------+----------------+
| fs_1v62_cold   | 1.434                  | 0.607               | 1.455          |
+----------------+------------------------+---------------------+----------------+
| fs_1v62_hot    | 1.429                  | 1.001               | 1.462          |
+----------------+------------------------+---------------------+----------------+
| fs_1v98_cold   | 1.764                  | 0.588               | 1.772          |
+----------------+------------------------+---------------------+----------------+
| fs_1v98_hot    | 1.759                  | 0.974               | 1.778          |
+----------------+------------------------+---------------------+----------------+
| ss_lowcap_cold | 1.411                  | 0.614               | 1.431          |
+----------------+------------------------+---------------------+----------------+
| ff_highcap_hot | 1.782                  | 1.139               | 1.81           |
+----------------+------------------------+---------------------+----------------+

Comparator
----------

+----------------+--------------------+------------------------+
| Crossing       | second-pair weight | decision at 0.5 mV, ns |
+================+====================+========================+
| limit          | 0.5 to 0.8         | at most 20             |
+----------------+--------------------+------------------------+
| ff_1v62_hot    | 0.6916             | 0.7948                 |
+----------------+--------------------+------------------------+
| ss_1v98_cold   | 0.5806             | 1.401                  |
+----------------+--------------------+------------------------+
| ss_1v62_hot    | 0.6632             | 1.241                  |
+----------------+--------------------+------------------------+
| ff_1v98_cold   | 0.6044             | 0.8117                 |
+----------------+--------------------+------------------------+
| sf_1v62_cold   | 0.6327             | 1.095                  |
+----------------+--------------------+------------------------+
| sf_1v62_hot    | 0.7098             | 0.879                  |
+----------------+--------------------+------------------------+
| sf_1v98_cold   | 0.6285             | 0.8022                 |
+----------------+--------------------+------------------------+
| sf_1v98_hot    | 0.704              | 0.714                  |
+----------------+--------------------+------------------------+
| fs_1v62_cold   | 0.562              | 1.726                  |
+----------------+--------------------+------------------------+
| fs_1v62_hot    | 0.6456             | 1.17                   |
+----------------+--------------------+------------------------+
| fs_1v98_cold   | 0.5593             | 1.534                  |
+----------------+--------------------+------------------------+
| fs_1v98_hot    | 0.6449             | 1.048                  |
+----------------+--------------------+------------------------+
| ss_lowcap_cold | 0.5824             | 1.667                  |
+----------------+--------------------+------------------------+
| ff_highcap_hot | 0.6887             | 0.6895                 |
+----------------+--------------------+------------------------+

FIA
---

+----------------+-------------------+-------------------+----------------------+
| Crossing       | trim code at 27 C | gain at that code | gain against 27 C, % |
+================+===================+===================+======================+
| limit          |                   |                   | at most 8            |
+----------------+-------------------+-------------------+----------------------+
| ff_1v62_hot    | 1                 | 7.44              | 5.251                |
+----------------+-------------------+-------------------+----------------------+
| ss_1v98_cold   | 7                 | 7.625             | 0.8771               |
+----------------+-------------------+-------------------+----------------------+
| ss_1v62_hot    | 7                 | 7.197             | 4.775                |
+----------------+-------------------+-------------------+----------------------+
| ff_1v98_cold   | 1                 | 8.039             | 2.372                |
+----------------+-------------------+-------------------+----------------------+
| sf_1v62_cold   | 6                 | 8.068             | 0.1671               |
+----------------+-------------------+-------------------+----------------------+
| sf_1v62_hot    | 6                 | 7.72              | 4.156                |
+----------------+-------------------+-------------------+----------------------+
| sf_1v98_cold   | 6                 | 8.063             | 0.1016               |
+----------------+-------------------+-------------------+----------------------+
| sf_1v98_hot    | 6                 | 7.75              | 3.78                 |
+----------------+-------------------+-------------------+----------------------+
| fs_1v62_cold   | 3                 | 8.273             | 3.646                |
+----------------+-------------------+-------------------+----------------------+
| fs_1v62_hot    | 3                 | 7.449             | 6.673                |
+----------------+-------------------+-------------------+----------------------+
| fs_1v98_cold   | 3                 | 8.278             | 3.706                |
+----------------+-------------------+-------------------+----------------------+
| fs_1v98_hot    | 3                 | 7.482             | 6.259                |
+----------------+-------------------+-------------------+----------------------+
| ss_lowcap_cold | 4                 | 7.914             | 0.05272              |
+----------------+-------------------+-------------------+----------------------+
| ff_highcap_hot | 4                 | 7.41              | 6.404                |
+----------------+-------------------+-------------------+----------------------+

FIA levels
----------

+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| Crossing       | reservoir bottom, lowest, V | pfet source over its well, V | pfet gate, lowest, V | pfet gate, highest, V |
+================+=============================+==============================+======================+=======================+
| limit          | at least -0.3               | at most 0.3                  | at least 0           | at most 0.4           |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| ff_1v62_hot    | -0.06634                    | 0.005374                     | 0.03096              | 0.2122                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| ss_1v98_cold   | -0.0332                     | 0.06538                      | 0.03174              | 0.2125                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| ss_1v62_hot    | -0.05956                    | 0.01741                      | 0.03402              | 0.2133                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| ff_1v98_cold   | -0.03156                    | 0.03256                      | 0.02688              | 0.2137                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| sf_1v62_cold   | -0.036                      | 0.06687                      | 0.03229              | 0.2106                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| sf_1v62_hot    | -0.05537                    | 0.03493                      | 0.03228              | 0.211                 |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| sf_1v98_cold   | -0.02324                    | 0.04848                      | 0.03064              | 0.2121                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| sf_1v98_hot    | -0.02991                    | 0.03925                      | 0.03085              | 0.2127                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| fs_1v62_cold   | -0.06426                    | 0.03421                      | 0.03256              | 0.2137                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| fs_1v62_hot    | -0.1021                     | 0.002062                     | 0.03314              | 0.2121                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| fs_1v98_cold   | -0.07223                    | 0.05883                      | 0.02925              | 0.2142                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| fs_1v98_hot    | -0.1103                     | -0.01486                     | 0.0298               | 0.2139                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| ss_lowcap_cold | -0.04767                    | 0.05518                      | 0.03028              | 0.2124                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| ff_highcap_hot | -0.08047                    | 0.02269                      | 0.0306               | 0.2126                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+

Loop filter
-----------

+----------------+--------+--------+--------+--------+
| Crossing       | a1     | b1     | a2     | b2     |
+================+========+========+========+========+
| limit          |        |        |        |        |
+----------------+--------+--------+--------+--------+
| ff_1v62_hot    | 0.801  | 0.1375 | 0.4372 | 0.5625 |
+----------------+--------+--------+--------+--------+
| ss_1v98_cold   | 0.7986 | 0.1383 | 0.4402 | 0.5707 |
+----------------+--------+--------+--------+--------+
| ss_1v62_hot    | 0.799  | 0.1389 | 0.4369 | 0.5602 |
+----------------+--------+--------+--------+--------+
| ff_1v98_cold   | 0.801  | 0.1368 | 0.4368 | 0.5629 |
+----------------+--------+--------+--------+--------+
| sf_1v62_cold   | 0.8001 | 0.1379 | 0.4331 | 0.5633 |
+----------------+--------+--------+--------+--------+
| sf_1v62_hot    | 0.8    | 0.1381 | 0.4378 | 0.5678 |
+----------------+--------+--------+--------+--------+
| sf_1v98_cold   | 0.7999 | 0.1377 | 0.4386 | 0.5669 |
+----------------+--------+--------+--------+--------+
| sf_1v98_hot    | 0.8001 | 0.1379 | 0.426  | 0.5675 |
+----------------+--------+--------+--------+--------+
| fs_1v62_cold   | 0.801  | 0.1375 | 0.4454 | 0.5619 |
+----------------+--------+--------+--------+--------+
| fs_1v62_hot    | 0.7997 | 0.1382 | 0.4384 | 0.5675 |
+----------------+--------+--------+--------+--------+
| fs_1v98_cold   | 0.8    | 0.1376 | 0.4381 | 0.5608 |
+----------------+--------+--------+--------+--------+
| fs_1v98_hot    | 0.7997 | 0.138  | 0.4344 | 0.564  |
+----------------+--------+--------+--------+--------+
| ss_lowcap_cold | 0.8009 | 0.137  | 0.4362 | 0.5616 |
+----------------+--------+--------+--------+--------+
| ff_highcap_hot | 0.799  | 0.1388 | 0.4395 | 0.5616 |
+----------------+--------+--------+--------+--------+

Buffer
------

+----------------+------------------------+-------------------+------------------+
| Crossing       | gain over 0.1 to 0.3 V | phase margin, deg | bias current, uA |
+================+========================+===================+==================+
| limit          | at least 0.9           | at least 60       |                  |
+----------------+------------------------+-------------------+------------------+
| ff_1v62_hot    | 0.9953                 | 68.12             | 18.71            |
+----------------+------------------------+-------------------+------------------+
| ss_1v98_cold   | 0.9973                 | 73.11             | 34.13            |
+----------------+------------------------+-------------------+------------------+
| ss_1v62_hot    | 0.9957                 | 69.88             | 14.38            |
+----------------+------------------------+-------------------+------------------+
| ff_1v98_cold   | 0.997                  | 71.02             | 41.71            |
+----------------+------------------------+-------------------+------------------+
| sf_1v62_cold   | 0.995                  | 66.14             | 12.11            |
+----------------+------------------------+-------------------+------------------+
| sf_1v62_hot    | 0.9961                 | 68.71             | 14.38            |
+----------------+------------------------+-------------------+------------------+
| sf_1v98_cold   | 0.9975                 | 71.9              | 33.86            |
+----------------+------------------------+-------------------+------------------+
| sf_1v98_hot    | 0.9913                 | 73.57             | 30.96            |
+----------------+------------------------+-------------------+------------------+
| fs_1v62_cold   | 0.9976                 | 67.53             | 16.89            |
+----------------+------------------------+-------------------+------------------+
| fs_1v62_hot    | 0.9945                 | 69.45             | 18.71            |
+----------------+------------------------+-------------------+------------------+
| fs_1v98_cold   | 0.9968                 | 72.36             | 41.86            |
+----------------+------------------------+-------------------+------------------+
| fs_1v98_hot    | 0.9586                 | 74.35             | 37.41            |
+----------------+------------------------+-------------------+------------------+
| ss_lowcap_cold | 0.9969                 | 65.39             | 12.79            |
+----------------+------------------------+-------------------+------------------+
| ff_highcap_hot | 0.9837                 | 74.77             | 38.23            |
+----------------+------------------------+-------------------+------------------+
