Model against the extracted core
================================

The model's period ratio missed the extracted core by -0.13, -0.11 and +0.28 % at tt, slow and fast
(limit 0.1 %), and its periods were 3.0 to 6.7 % long. It now reads -0.077, +0.074 and +0.074 %, and
its periods are 0.8 to 2.3 % short. The model takes the wiring of the drawn core from the extracted
capacitors, at the chain nets and at zn, y and x, in place of the port admittance difference between
the extracted and the schematic core.

.. list-table:: Model against the held extracted core
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Ratio error before (%)
     - -0.133
     - -0.112
     - +0.280
   * - Ratio error now (%)
     - -0.077
     - +0.074
     - +0.074
   * - H period error before, now (%)
     - +5.24, -1.09
     - +2.99, -2.21
     - +6.69, -0.83
   * - G period error before, now (%)
     - +5.38, -1.01
     - +3.10, -2.28
     - +6.39, -0.91
   * - ratio_residual with K code 2311, now (% of span)
     - 0.341
     - 0.277
     - 0.444
   * - Model's own K code, now (circuit 2311)
     - 2150
     - 2214
     - 2113
   * - Trimmed error with code 2311, now (C, stretch row)
     - 1.125
     - 0.688
     - 1.438

"Before" is ``signoff sim signoff/thermosensor.toml model agree --corner tt,slow,fast -j 1 --out
build/try/before`` at commit e096c6c, and "now" the same command at commit ad80b7e. Each of the two
benches runs two ngspice of its own, so ``-j 1`` keeps the run at two. The model's own K was code
2155, 2184 and 2134 before. The trimmed-error row of the model is a stretch row and still misses at
tt and fast.

Where the periods went
----------------------

``python3 -m analysis.agreement`` reruns the agree bench's held decks with parts of the extracted
wiring taken out, and the model with the matching terms set to zero. A chain net is any node of an
arm's resistor pieces other than its port, so the far ends count as chain nets. The held periods of
the core and the model at each corner's own temperature:

.. list-table:: Held periods (ns), H and G
   :header-rows: 1

   * - Case
     - tt
     - slow
     - fast
   * - Core as extracted
     - 1271.0, 1270.5
     - 1575.0, 1627.7
     - 1051.7, 1057.8
   * - Core without chain wiring
     - 1239.7, 1239.8
     - 1541.7, 1593.6
     - 1019.9, 1026.4
   * - Core without wiring at zn, y and x
     - 1237.3, 1237.5
     - 1538.7, 1591.0
     - 1017.6, 1024.2
   * - Core without any wiring
     -
     - 1499.4, 1550.1
     - 977.8, 984.0
   * - Schematic core
     - 1200.0, 1200.1
     - 1500.8, 1551.5
     - 975.2, 981.4
   * - Model, every term
     - 1257.2, 1257.7
     - 1540.3, 1590.6
     - 1042.9, 1048.2
   * - Model without chain terms
     - 1229.7, 1230.7
     - 1510.7, 1560.3
     - 1014.4, 1019.9
   * - Model without port wiring terms
     - 1224.3, 1224.7
     - 1504.4, 1553.4
     - 1010.4, 1015.4
   * - Model without wiring terms
     - 1197.5, 1198.5
     - 1475.6, 1523.9
     - 982.7, 988.0
   * - Old model (port admittance difference)
     - 1337.6, 1338.9
     - 1622.1, 1678.3
     - 1122.0, 1125.4

The core without any wiring runs within 0.3 % of the schematic core, so the drawn devices add
nothing worth a term and the whole difference is wiring. The old port term put 225 fF at zn and 152
fF at y, about twice what the extracted capacitors at those nets and their chains explain, and made
the periods 5 % long at tt. The chain wiring and the port wiring each lengthen the core's periods by
about 2.5 %. The model's chain terms give 2.2 % (3 to 4 ns short of the core at each corner) and its
port terms match the core's to 1.5 ns.

What is left is the model without wiring against the schematic core. Its periods are -0.21 and
-0.13 % off at tt, -1.68 and -1.78 % at slow and +0.76 and +0.67 % at fast, and its ratio -0.074,
+0.104 and +0.096 %. These come from the block terms (conveyor, clamp and loads), not from wiring,
and they are now the larger part of the ratio error at slow and fast. The y-to-x gain deviation over
the swing (design review row DR6, 0.27, 0.85 and 1.29 % at tt, slow and fast) follows the same order
at the three corners, and the model takes the conveyor's gain from small-signal runs only. We have
not checked this.

The effects on the ratio do not add up term by term, because the capacitors from zn, y and x to the
chain nets fall in both cases. With that caveat, the core's chain wiring moves the ratio by +0.049,
+0.022 and +0.059 % and the model's chain terms by +0.042, +0.012 and +0.038 %. The core's port
wiring moves it by +0.058, +0.047 and +0.067 % and the model's port terms by +0.002, -0.011 and
-0.006 %.

Chain terms
-----------

Every arm of the extracted core is traced from its port to its switch end (``xbridge_zh_end`` and
so on) through its resistor pieces, and the extracted capacitors on its nodes become three terms of
the model's chain: a capacitance at each inner unit node with the arm on, the same with the arm off,
and one at the far end of the off arm, where it adds to the switch capacitance. The G pieces' own
nodes are shared between the two unit nodes on either side in proportion to their position, and the
share of the first pieces lands at the port.

A capacitor from a chain node to another net counts as C (1 - v_other / v_node) to ground, with the
voltages of a plain chain. An on arm falls linearly from its port to zero at its switch, an off arm
sits at its port, and y and x are at the real part of y / zn of a plain Wien network of the H arms
(3/7 for Rp = 4 Rx). For the on arm the mean over the unit nodes is weighted by (1 - k/n)^2, the
share of a node's current that reaches the port.

.. list-table:: Extracted wiring as the model takes it (fF, model bench at tt)
   :header-rows: 1

   * - Arm
     - Each inner node, on
     - Each inner node, off
     - Far end, off
   * - Rz H
     - 3.5
     - 5.2
     - 43.3
   * - Rp H
     - 3.4
     - 4.5
     - 25.2
   * - Rx H
     -
     -
     - 77.8
   * - Rz G
     - 5.8
     - 6.9
     - 38.0
   * - Rp G
     - 3.2
     - 5.4
     - 23.9
   * - Rx G
     -
     -
     - 75.4

At zn, y and x the extracted capacitors to nets outside the chains count to ground (56.8, 54.4 and
50.8 fF), and the 12.0 fF from zn to y sits beside Cs. A capacitor between x and zn or y is left out,
because x follows y. Note that the far ends of the Rx arms carry about 80 fF each, mostly to xref
across the switch, and this is the largest single term at x.

Attempts
--------

Chain capacitors to ground
   The first cut counted every capacitor on a chain node as one to ground and spread an arm's wiring
   evenly over its unit nodes, and it kept the port admittance difference with the modelled chain
   share taken off. The periods came out 4 % long (the port term was still about twice the port
   wiring). With the port wiring from the extracted capacitors instead, the ratio read -0.028, +0.111
   and +0.125 % and the periods -0.3, -1.5 and +0.2 % at tt, slow and fast. The chain terms moved the
   ratio by about 0.04 % more than the core's chain wiring does, because a node of the on arm that
   couples to the off arm of the same port sees almost no voltage across that capacitor. The next
   attempt weighted each capacitor by the voltage across it.

Voltage weights with a plain mean
   Weighting each capacitor by the voltage across it but averaging the on arm's nodes plainly gave
   -0.132, +0.025 and +0.010 %. Near the switch end of an on arm the weight is strongly negative
   (a fifth of zn against an off G node at zn), and the plain mean moved that node's share to the
   port end, where it counts about sixteen times as much. Weighting the mean by (1 - k/n)^2 gave the
   figures above.

The attempts ran from a working copy on top of commit e096c6c (the model bench's block runs and
``model.sweep`` on the held decks of build/try/before), and were not committed.

Still open
----------

The block terms' own error (-0.07 to +0.10 % on the ratio, -1.8 to +0.8 % on the periods) now
sets the margin, which is 0.023 % at tt and 0.026 % at slow and fast. The chain terms are still 12 %
short of the core's chain wiring in period. The model's own K is 4 to 9 % below the circuit's.
