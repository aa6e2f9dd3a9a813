Model against the extracted core
================================

The model's period ratio missed the extracted core by -0.13, -0.11 and +0.28 % at tt, slow and fast
(limit 0.1 %), and its periods were 3.0 to 6.7 % long. It now reads -0.078, +0.044 and +0.053 %,
and its periods are 0.8 to 2.1 % short. Three changes did it:

- the wiring of the drawn core comes from the extracted capacitors, at the chain nets and at zn, y
  and x, in place of the port admittance difference between the extracted and the schematic core;
- the conveyor is fitted into three x loads instead of two, which gives it an x pin of its own
  (about 140 fF) whose current the z output copies;
- each arm is chained piece by piece, so a G unit is four pieces as drawn.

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
   * - Ratio error with the extracted wiring alone (%)
     - -0.077
     - +0.074
     - +0.074
   * - Ratio error now (%)
     - -0.078
     - +0.044
     - +0.053
   * - H period error before, now (%)
     - +5.24, -0.89
     - +2.99, -2.01
     - +6.69, -1.03
   * - G period error before, now (%)
     - +5.38, -0.81
     - +3.10, -2.06
     - +6.39, -1.08
   * - ratio_residual with K code 2311, before, now (% of span)
     - 0.338, 0.115
     - 0.342, 0.093
     - 0.395, 0.150
   * - Model's own K code, before, now (circuit 2311)
     - 2155, 2264
     - 2184, 2305
     - 2134, 2260
   * - Trimmed error with code 2311, before, now (C, stretch row)
     - 1.062, 0.312
     - 0.875, -0.250
     - 1.312, 0.438

All rows come from ``signoff sim signoff/thermosensor.toml model agree --corner tt,slow,fast -j 1``:
"before" at commit e096c6c (``--out build/try/before``), the extracted wiring alone at commit ad80b7e
(``build/try/after``) and "now" at commit a0aae7d (``build/try/after2``). Each of the two benches
runs two ngspice of its own, so ``-j 1`` keeps the run at two. The conveyor's x pin moved the
model's own K from code 2150 to 2264 at tt, and the model's trimmed-error row now passes at every
corner.

Where the periods went
----------------------

``python3 -m analysis.agreement`` reruns the agree bench's held decks with parts of the extracted
wiring taken out, and the model with the matching terms set to zero. A chain net is any node of an
arm's resistor pieces other than its port, so the far ends count as chain nets. The core rows come
from the held decks of build/try/after at commit ad80b7e and do not depend on the model, and the
model rows from build/try/after2 at commit a0aae7d.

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
     - 1199.5, 1199.7
     - 1499.4, 1550.1
     - 977.8, 984.0
   * - Schematic core
     - 1200.0, 1200.1
     - 1500.8, 1551.5
     - 975.2, 981.4
   * - Model, every term
     - 1259.7, 1260.2
     - 1543.3, 1594.3
     - 1040.9, 1046.3
   * - Model without chain terms
     - 1232.2, 1233.2
     - 1513.7, 1563.9
     - 1012.3, 1018.0
   * - Model without port wiring terms
     - 1226.7, 1227.2
     - 1507.4, 1557.0
     - 1008.2, 1013.5
   * - Model without wiring terms
     - 1200.0, 1200.9
     - 1478.6, 1527.4
     - 980.5, 986.0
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

The effects on the ratio do not add up term by term, because the capacitors from zn, y and x to the
chain nets fall in both cases. With that caveat, the core's chain wiring moves the ratio by +0.049,
+0.022 and +0.059 % and the model's chain terms by +0.040, +0.012 and +0.036 %. The core's port
wiring moves it by +0.058, +0.047 and +0.067 % and the model's port terms by +0.002, -0.009 and
-0.005 %.

What is left is the model without wiring against the schematic core, which ``python3 -m
analysis.agreement --linear`` splits into the linear loop and the clamp's pull. The linear loop's
period is where the susceptance at zn crosses zero, in an AC run of the core about its operating
point with en high, and in the model where its own Newton step stops. The figures come from
``python3 -m analysis.agreement --linear build/try/after2/spec/agree/CORNER`` and the held runs of
the same script at commit a0aae7d.

.. list-table:: Model against the core, commit a0aae7d (%)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Linear period without wiring terms against the schematic core, H and G
     - +0.04, +0.13
     - -0.04, -0.06
     - +0.12, +0.05
   * - Linear period with every term against the extracted core, H and G
     - -0.56, -0.47
     - -0.50, -0.49
     - -0.80, -0.86
   * - Settled period without wiring terms against the schematic core, H and G
     - 0.00, +0.07
     - -1.48, -1.55
     - +0.54, +0.47
   * - Clamp's pull without wiring terms, model against schematic core (%)
     - 7.18 against 7.23
     - 6.59 against 8.15
     - 4.66 against 4.23

So the linear loop of the blocks is now within 0.13 % at every corner, and the settled periods'
error at slow and fast is the clamp's pull. The last row of the table has the wiring in as well, and
its 0.5 to 0.9 % is mostly the chain terms' shortfall. The clamp is fitted from a slow ramp, so at slow, where its own poles are
slowest, it pulls the period 1.6 % more in the circuit than in the model. At tt the ratio's error
comes from the linear loop's H and G differing by 0.086 % in the model against 0.004 % in the core.
Setting the off G network's far-end capacitance at x to the H network's value takes all of it away.
The bridge alone with zn and y held shows the asymmetry at x (5.4 fF more with H on than with G on
at 27 C), but the same bridge in the running core shows 2.1 fF, and the 2.1 fF is what the arms'
own capacitance explains with equal switch ends. Driving x alone in the running core's deck, with
the bridge's x cut from the conveyor, gives the 5.4 fF again, so the difference appears only while zn
and y swing. We have not found the path. It is neither the AC on vcm and xref (holding both with
1 uF leaves the 2.1 fF) nor the sel lines (5e-5 of zn). The bridge's transadmittances from zn and
y to x are 6 pS, and driving zn, y and x of the bridge's block copy together, at the running core's
ratios (zn 2.31 times x at -23.9 degrees, y 1.02 times x at 0.3 degree), leaves the 5.4 fF. These checks were one-off runs of edited copies of the agree bench's held decks.

Chain terms
-----------

Every arm of the extracted core is traced from its port to its switch end (``xbridge_zh_end`` and
so on) through its resistor pieces, and the extracted capacitors on its nodes become three terms of
the model's chain: a capacitance at each inner node with the arm on, the same with the arm off, and
one at the far end of the off arm, where it adds to the switch capacitance.

A capacitor from a chain node to another net counts as C (1 - v_other / v_node) to ground, with the
voltages of a plain chain. An on arm falls linearly from its port to zero at its switch, an off arm
sits at its port, and y and x are at the real part of y / zn of a plain Wien network of the H arms
(3/7 for Rp = 4 Rx). For the on arm the mean over its nodes is weighted by (1 - k/n)^2, the share of
a node's current that reaches the port.

At zn, y and x the extracted capacitors to nets outside the chains count to ground (56.8, 54.4 and
50.8 fF), and the 12.0 fF from zn to y sits beside Cs. A capacitor between x and zn or y is left out,
because x follows y. Note that the far ends of the Rx arms carry about 80 fF each, mostly to xref
across the switch, and this is the largest single wiring term at x.

Conveyor's x pin
----------------

The conveyor was fitted from its z current into 20 and 40 kOhm at x, as i_z = alpha v_y / (z_x + R).
That form puts every current that the z output copies into the load. In the circuit the x node also
carries the off Rx arm's far end (about 350 fF), and the follower's own x pin takes current that the
z output copies as well. A third load of 20 kOhm with 400 fF now gives i_z / v_y = alpha (Y +
y_pin) / (1 + z_x (Y + y_pin)) in closed form. At tt and 42.5 C, y_pin is 50 nS and 139 fF, alpha
0.974 with a lag of 0.5 degree, and z_x 337 + 160j Ohm. Into eight loads from 20 to 40 kOhm with up
to 800 fF, the three-load form gives the z current to 0.0006 % and 0.0003 degree, against 0.18 % and
0.13 degree for the two-load form (one-off AC runs of ts_ccii, each copy on its own bias set).

Attempts
--------

Chain capacitors to ground
   The first cut counted every capacitor on a chain node as one to ground and spread an arm's wiring
   evenly over its unit nodes, and it kept the port admittance difference with the modelled chain
   share taken off. The periods came out 4 % long (the port term was still about twice the port
   wiring). With the port wiring from the extracted capacitors instead, the ratio read -0.028, +0.111
   and +0.125 % and the periods -0.3, -1.5 and +0.2 % at tt, slow and fast. The chain terms moved the
   ratio by about 0.04 % more than the core's chain wiring does, because a node of the on arm that
   couples to the off arm of the same port sees almost no voltage across that capacitor.

Voltage weights with a plain mean
   Weighting each capacitor by the voltage across it but averaging the on arm's nodes plainly gave
   -0.132, +0.025 and +0.010 %. Near the switch end of an on arm the weight is strongly negative
   (a fifth of zn against an off G node at zn), and the plain mean moved that node's share to the
   port end, where it counts about sixteen times as much. Weighting the mean by (1 - k/n)^2 gave
   the figures of commit ad80b7e.

Conveyor fit with shared bias
   The first AC runs of the conveyor into capacitive loads put two copies on one bias set, so each
   took half of its bias current, and no fit matched them. Each copy now has its own.

Pieces alone
   Chaining the G arms piece by piece on their own, without the x pin, moved the linear periods by
   less than 0.02 ns, because the far-end fit absorbs the difference at 1 MHz. It is kept because it
   chains the arms as drawn and makes the chain wiring's split between unit nodes unnecessary.

The attempts before commit ad80b7e ran from a working copy on top of commit e096c6c, on the held
decks of build/try/before, and were not committed. The conveyor and bridge checks were one-off
ngspice runs of copies of the model bench's block deck.

Still open
----------

The margin on the ratio is 0.022 % at tt. The clamp's pull at slow (1.6 % short) and the x-end
asymmetry of the held bridge (above) are the two known errors left. The chain terms are still 12 %
short of the core's chain wiring in period.
