Crossings
=========

This file is written by ``make crossings`` (``benches/crossings.py``), which runs each block's shortest bench
once at every corner of ``benches/crossings.toml`` with ``signoff sim`` and tabulates what the benches print.
The crossings combine the specification's ranges in ways that the three locked corners leave out: fast devices
at low supply and slow devices at high supply at both temperature ends, the skewed sf and fs processes at both
supply and temperature ends, and slow and fast devices with the opposite MIM capacitance. They gate nothing in
CI. Drawn cells are simulated from their extracted netlists where their layout key is set, the rest from the
schematic. A limit in a column is the block's budget from the architecture, and a figure outside it is marked.

Misses
------

- CDAC at fs_1v62_cold: settling 25 ns, mV fails (0.8117)
- CDAC at fs_1v62_cold: settling 12.5 ns, mV fails (2.723)
- CDAC at ss_lowcap_cold: settling 12.5 ns, mV fails (0.4308)
- Buffer at fs_1v98_hot: gain over 0.1 to 0.3 V fails (0.629)

CDAC
----

+----------------+--------------------+----------------------+------------------------------+------------------+
| Crossing       | settling 25 ns, mV | settling 12.5 ns, mV | break-before-make overlap, % | sample error, mV |
+================+====================+======================+==============================+==================+
| limit          | at most 0.29       | at most 0.29         | at most 1                    | at most 0.29     |
+----------------+--------------------+----------------------+------------------------------+------------------+
| ff_1v62_hot    | 0.0007             | 0.0008               | 9.738e-05                    | 0.001659         |
+----------------+--------------------+----------------------+------------------------------+------------------+
| ss_1v98_cold   | 0.0001             | 0.0764               | 4.934e-15                    | 0.0003314        |
+----------------+--------------------+----------------------+------------------------------+------------------+
| ss_1v62_hot    | 0.0002             | 0.0147               | 4.687e-07                    | 0.0003314        |
+----------------+--------------------+----------------------+------------------------------+------------------+
| ff_1v98_cold   | 0.0001             | 0.0005               | 2.904e-11                    | 0.0003318        |
+----------------+--------------------+----------------------+------------------------------+------------------+
| sf_1v62_cold   | 0.0001             | 0.0024               | 1.585e-12                    | 0.0005524        |
+----------------+--------------------+----------------------+------------------------------+------------------+
| sf_1v62_hot    | 0.0005             | 0.0047               | 2.255e-06                    | 0.001215         |
+----------------+--------------------+----------------------+------------------------------+------------------+
| sf_1v98_cold   | 0                  | 0.0262               | 1.196e-13                    | 0.000221         |
+----------------+--------------------+----------------------+------------------------------+------------------+
| sf_1v98_hot    | 0.0006             | 0.005                | 9.512e-08                    | 0.001215         |
+----------------+--------------------+----------------------+------------------------------+------------------+
| fs_1v62_cold   | 0.8117 (fails)     | 2.723 (fails)        | 1.86e-11                     | 0.0001105        |
+----------------+--------------------+----------------------+------------------------------+------------------+
| fs_1v62_hot    | 0.0001             | 0.0013               | 2.163e-05                    | 0.0007737        |
+----------------+--------------------+----------------------+------------------------------+------------------+
| fs_1v98_cold   | 0                  | 0.0032               | 4.564e-13                    | 0.0005526        |
+----------------+--------------------+----------------------+------------------------------+------------------+
| fs_1v98_hot    | 0.0002             | 0.0008               | 2.09e-07                     | 0.0007737        |
+----------------+--------------------+----------------------+------------------------------+------------------+
| ss_lowcap_cold | 0.0051             | 0.4308 (fails)       | 1.8e-13                      | 0.0003318        |
+----------------+--------------------+----------------------+------------------------------+------------------+
| ff_highcap_hot | 0.0005             | 0.0017               | 2.09e-06                     | 0.001436         |
+----------------+--------------------+----------------------+------------------------------+------------------+

Booster
-------

+----------------+------------------------+---------------------+----------------+
| Crossing       | switch Vgs in track, V | droop over 2 us, mV | largest Vgs, V |
+================+========================+=====================+================+
| limit          | at least 0.9           | at most 100         | at most 1.98   |
+----------------+------------------------+---------------------+----------------+
| ff_1v62_hot    | 1.403                  | 1.321               | 1.429          |
+----------------+------------------------+---------------------+----------------+
| ss_1v98_cold   | 1.789                  | 0.47                | 1.803          |
+----------------+------------------------+---------------------+----------------+
| ss_1v62_hot    | 1.452                  | 0.8                 | 1.492          |
+----------------+------------------------+---------------------+----------------+
| ff_1v98_cold   | 1.736                  | 0.571               | 1.74           |
+----------------+------------------------+---------------------+----------------+
| sf_1v62_cold   | 1.435                  | 0.459               | 1.451          |
+----------------+------------------------+---------------------+----------------+
| sf_1v62_hot    | 1.43                   | 0.988               | 1.464          |
+----------------+------------------------+---------------------+----------------+
| sf_1v98_cold   | 1.766                  | 0.45                | 1.775          |
+----------------+------------------------+---------------------+----------------+
| sf_1v98_hot    | 1.761                  | 1.055               | 1.782          |
+----------------+------------------------+---------------------+----------------+
| fs_1v62_cold   | 1.433                  | 0.608               | 1.457          |
+----------------+------------------------+---------------------+----------------+
| fs_1v62_hot    | 1.429                  | 1.002               | 1.464          |
+----------------+------------------------+---------------------+----------------+
| fs_1v98_cold   | 1.763                  | 0.588               | 1.773          |
+----------------+------------------------+---------------------+----------------+
| fs_1v98_hot    | 1.758                  | 0.974               | 1.779          |
+----------------+------------------------+---------------------+----------------+
| ss_lowcap_cold | 1.411                  | 0.613               | 1.432          |
+----------------+------------------------+---------------------+----------------+
| ff_highcap_hot | 1.782                  | 1.139               | 1.812          |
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
| ff_1v62_hot    | 1                 | 7.472             | 5.329                |
+----------------+-------------------+-------------------+----------------------+
| ss_1v98_cold   | 7                 | 7.671             | 1.022                |
+----------------+-------------------+-------------------+----------------------+
| ss_1v62_hot    | 7                 | 7.227             | 4.83                 |
+----------------+-------------------+-------------------+----------------------+
| ff_1v98_cold   | 1                 | 8.092             | 2.518                |
+----------------+-------------------+-------------------+----------------------+
| sf_1v62_cold   | 6                 | 8.12              | 0.3212               |
+----------------+-------------------+-------------------+----------------------+
| sf_1v62_hot    | 6                 | 7.751             | 4.237                |
+----------------+-------------------+-------------------+----------------------+
| sf_1v98_cold   | 6                 | 8.115             | 0.2554               |
+----------------+-------------------+-------------------+----------------------+
| sf_1v98_hot    | 6                 | 7.781             | 3.871                |
+----------------+-------------------+-------------------+----------------------+
| fs_1v62_cold   | 3                 | 8.295             | 3.419                |
+----------------+-------------------+-------------------+----------------------+
| fs_1v62_hot    | 3                 | 7.484             | 6.694                |
+----------------+-------------------+-------------------+----------------------+
| fs_1v98_cold   | 3                 | 8.327             | 3.821                |
+----------------+-------------------+-------------------+----------------------+
| fs_1v98_hot    | 3                 | 7.514             | 6.313                |
+----------------+-------------------+-------------------+----------------------+
| ss_lowcap_cold | 4                 | 7.963             | 0.0335               |
+----------------+-------------------+-------------------+----------------------+
| ff_highcap_hot | 4                 | 7.435             | 6.475                |
+----------------+-------------------+-------------------+----------------------+

FIA levels
----------

+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| Crossing       | reservoir bottom, lowest, V | pfet source over its well, V | pfet gate, lowest, V | pfet gate, highest, V |
+================+=============================+==============================+======================+=======================+
| limit          | at least -0.3               | at most 0.3                  | at least 0           | at most 0.4           |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| ff_1v62_hot    | -0.06886                    | 0.02236                      | 0.04249              | 0.2217                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| ss_1v98_cold   | -0.03288                    | 0.1179                       | 0.04294              | 0.221                 |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| ss_1v62_hot    | -0.06228                    | 0.03042                      | 0.04407              | 0.2184                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| ff_1v98_cold   | -0.03141                    | 0.05017                      | 0.04274              | 0.2249                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| sf_1v62_cold   | -0.05538                    | 0.07547                      | 0.04327              | 0.2188                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| sf_1v62_hot    | -0.02599                    | 0.04879                      | 0.04377              | 0.219                 |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| sf_1v98_cold   | -0.02996                    | 0.06545                      | 0.04317              | 0.2226                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| sf_1v98_hot    | -0.03039                    | 0.09169                      | 0.04218              | 0.2226                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| fs_1v62_cold   | -0.06743                    | 0.06008                      | 0.04397              | 0.2198                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| fs_1v62_hot    | -0.1036                     | 0.01248                      | 0.04313              | 0.2214                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| fs_1v98_cold   | -0.07169                    | 0.06274                      | 0.04275              | 0.2234                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| fs_1v98_hot    | -0.1106                     | 0.03618                      | 0.04277              | 0.2233                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| ss_lowcap_cold | -0.06065                    | 0.05928                      | 0.04244              | 0.223                 |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+
| ff_highcap_hot | -0.08078                    | 0.06048                      | 0.04338              | 0.2203                |
+----------------+-----------------------------+------------------------------+----------------------+-----------------------+

Loop filter
-----------

+----------------+--------+--------+--------+--------+
| Crossing       | a1     | b1     | a2     | b2     |
+================+========+========+========+========+
| limit          |        |        |        |        |
+----------------+--------+--------+--------+--------+
| ff_1v62_hot    | 0.8009 | 0.1375 | 0.4365 | 0.5652 |
+----------------+--------+--------+--------+--------+
| ss_1v98_cold   | 0.7986 | 0.1383 | 0.4401 | 0.5671 |
+----------------+--------+--------+--------+--------+
| ss_1v62_hot    | 0.7989 | 0.1389 | 0.4387 | 0.5606 |
+----------------+--------+--------+--------+--------+
| ff_1v98_cold   | 0.8009 | 0.1368 | 0.4386 | 0.567  |
+----------------+--------+--------+--------+--------+
| sf_1v62_cold   | 0.8001 | 0.1379 | 0.4383 | 0.5616 |
+----------------+--------+--------+--------+--------+
| sf_1v62_hot    | 0.8    | 0.1381 | 0.4376 | 0.5659 |
+----------------+--------+--------+--------+--------+
| sf_1v98_cold   | 0.8    | 0.1377 | 0.4386 | 0.5635 |
+----------------+--------+--------+--------+--------+
| sf_1v98_hot    | 0.7999 | 0.1379 | 0.4382 | 0.5662 |
+----------------+--------+--------+--------+--------+
| fs_1v62_cold   | 0.801  | 0.1376 | 0.4339 | 0.5644 |
+----------------+--------+--------+--------+--------+
| fs_1v62_hot    | 0.7998 | 0.1382 | 0.4379 | 0.5663 |
+----------------+--------+--------+--------+--------+
| fs_1v98_cold   | 0.7998 | 0.1377 | 0.4422 | 0.5611 |
+----------------+--------+--------+--------+--------+
| fs_1v98_hot    | 0.7997 | 0.138  | 0.4412 | 0.5628 |
+----------------+--------+--------+--------+--------+
| ss_lowcap_cold | 0.8007 | 0.137  | 0.432  | 0.5676 |
+----------------+--------+--------+--------+--------+
| ff_highcap_hot | 0.799  | 0.1388 | 0.4395 | 0.5619 |
+----------------+--------+--------+--------+--------+

Buffer
------

+----------------+------------------------+-------------------+------------------+
| Crossing       | gain over 0.1 to 0.3 V | phase margin, deg | bias current, uA |
+================+========================+===================+==================+
| limit          | at least 0.9           | at least 60       |                  |
+----------------+------------------------+-------------------+------------------+
| ff_1v62_hot    | 0.9954                 | 68.63             | 28.92            |
+----------------+------------------------+-------------------+------------------+
| ss_1v98_cold   | 0.9971                 | 68.84             | 14.35            |
+----------------+------------------------+-------------------+------------------+
| ss_1v62_hot    | 0.9958                 | 70.5              | 21.15            |
+----------------+------------------------+-------------------+------------------+
| ff_1v98_cold   | 0.997                  | 67.17             | 22.95            |
+----------------+------------------------+-------------------+------------------+
| sf_1v62_cold   | 0.9133                 | 71.43             | 23.85            |
+----------------+------------------------+-------------------+------------------+
| sf_1v62_hot    | 0.9951                 | 71.09             | 30.25            |
+----------------+------------------------+-------------------+------------------+
| sf_1v98_cold   | 0.9975                 | 69.3              | 25.42            |
+----------------+------------------------+-------------------+------------------+
| sf_1v98_hot    | 0.9909                 | 72.15             | 31.72            |
+----------------+------------------------+-------------------+------------------+
| fs_1v62_cold   | 0.9973                 | 64.17             | 11.89            |
+----------------+------------------------+-------------------+------------------+
| fs_1v62_hot    | 0.9945                 | 68.64             | 19.77            |
+----------------+------------------------+-------------------+------------------+
| fs_1v98_cold   | 0.9967                 | 66.64             | 12.44            |
+----------------+------------------------+-------------------+------------------+
| fs_1v98_hot    | 0.629 (fails)          | 75.95             | 20.53            |
+----------------+------------------------+-------------------+------------------+
| ss_lowcap_cold | 0.9964                 | 64.24             | 13.66            |
+----------------+------------------------+-------------------+------------------+
| ff_highcap_hot | 0.9693                 | 73.25             | 30.22            |
+----------------+------------------------+-------------------+------------------+
