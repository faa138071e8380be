# ebpass second opinion on energy and slew

## 1. Design

Signoff re-simulates the delays, slews, pin capacitances, leakage and energies of the Liberty
files with ngspice and the kit's models. Two of these quantities are compared once more with a
hand calculation that uses neither the characteriser's transient runs nor its charge integration,
close enough to catch a factor of 2, a load term booked to the wrong edge or rise and fall
swapped. They are the internal energy of `dcvspg_xor2_x2` and the output slew at
`max_capacitance` of one drive-2 output and one drive-1 output. The calculations are the
functions of `ebpass.char.second`, and `tests/test_second_opinion.py` runs them against the
committed Liberty of the typical corner.

Every comparison is the ratio of the Liberty value to the hand value. It passes when the ratio
lies between 1/1.4 and 1.4. The hand values leave out short-circuit and contention current and
take the input edge as a step, so the Liberty values come out 1 to 19 % above them. A factor of 2
in either direction puts at least one comparison of each quantity 1.19 times or more outside the
limit (sections 2.4 and 3.3).

Each calculation reads the extracted netlist of the cell (`signoff extract`), the Liberty file
and the corner, which gives VDD, the temperature and the model section (see *ebpass
characterisation*, section 1). Node capacitances and device currents are measured with ngspice
and the kit's models, one thread a run. Everything else is arithmetic.

## 2. Energy of dcvspg_xor2_x2

### 2.1 Edge

The comparison is made on the arc from A at an input slew of 5 ps and 5 fF on each output. At
that load the load term C V squared (7.2 fJ an edge at 1.2 V) is of the same size as the
internal energy, so that a fault in either shows. The side state is B = 0, the first in which Z
rises with A. The Liberty holds the mean of this state and B = 1, in which other pass devices
give a like edge. The nodes of the edge in which Z rises are listed below.

| Node | Driven by | Edge |
|------|-----------|------|
| A, A_N | input sources | A rises, A_N falls |
| f_n | pass nMOS X5 from A_N (gate B_N) | falls to 0 |
| f | pass nMOS X7 from A (gate B_N) up to V_pass, then keeper pMOS X11 (gate f_n) from VDD | rises |
| Z | inverter X10, X12, X13 (pMOS), X8 (nMOS), input f_n | rises, charged from VDD |
| Z_N | inverter X0, X1, X9 (pMOS), X4 (nMOS), input f | falls |

In the edge in which Z falls, A falls, f_n rises through X5 and the keeper X2, and Z_N rises.

### 2.2 Calculation

In the edge in which Z rises, VDD charges Z with its load over the full swing and tops f up from
the level the pass device leaves it at. The energy drawn from VDD is

```
E_rise = V (C_L V + C_Z V + Q_top)          internal energy: E_rise - C_L V^2
```

with the terms below.

| Term | Meaning | Source |
|------|---------|--------|
| C_L | load on each output, 5 fF | Liberty index |
| C_Z | capacitance of Z with every node of the edge moving by its own swing at once, so that coupling to f_n and Z_N, which fall, counts twice | AC measurement |
| V_pass | highest level X7 passes onto f, the source voltage v at which v + V_tn(v) = V | DC sweep of X7 alone |
| Q_top | charge the keeper puts on f from V_pass to V, while Z_N falls by V | AC measurement |

The capacitances are small-signal values from ngspice AC runs at 1 MHz on the extracted
netlist. Every pin and inner node is held at its level by a voltage source, each source carries
an AC amplitude equal to its node's share of the swing (negative for a falling node), and the
capacitance is read from the imaginary part of the current of the node's own source. Each value
is the mean of the runs at the levels before and after the edge. For Q_top the first run holds f
at V_pass and Z_N still high. V_tn is the threshold that the kit's model reports for X7 with its
gate and drain at VDD, bulk at 0 and source swept in 10 mV steps.

With VDD as AC ground, a capacitance from a node to VDD is booked to the edge in which the node
rises, although VDD supplies it when the node falls. This moves energy between the two edges of
a cycle but not out of their sum, and the two halves of the cell carry matching capacitance.

### 2.3 Results

The measured inputs of the calculation are given below for both corners.

| Quantity | typ_1p20V_25C | slow_1p08V_125C |
|----------|---------------|-----------------|
| V_pass | 0.674 V | 0.554 V |
| C_Z, Z rising (C_ZN, Z falling) | 2.939 fF | 3.006 fF |
| Q_top on f, Z rising | 3.826 fC | 3.678 fC |
| Q_top on f_n, Z falling | 3.790 fC | 3.642 fC |

The hand energies are compared with the Liberty in the table below. "With load" adds C_L V
squared to both sides for each edge.

| Comparison | typ hand (fJ) | typ Liberty (fJ) | typ ratio | slow hand (fJ) | slow Liberty (fJ) | slow ratio |
|------------|---------------|------------------|-----------|----------------|-------------------|------------|
| rise_power | 8.823 | 10.51 | 1.191 | 7.478 | 8.635 | 1.155 |
| fall_power | 8.780 | 10.23 | 1.165 | 7.440 | 8.400 | 1.129 |
| rise_power, with load | 16.02 | 17.71 | 1.105 | 13.31 | 14.47 | 1.087 |
| fall_power, with load | 15.98 | 17.43 | 1.091 | 13.27 | 14.23 | 1.072 |
| rise_power + fall_power | 17.60 | 20.74 | 1.178 | 14.92 | 17.04 | 1.142 |
| rise_power + fall_power + 2 C_L V^2 | 32.00 | 35.14 | 1.098 | 26.58 | 28.70 | 1.080 |

The hand value is low because it leaves out two currents. A transient of the rising edge on the
extracted netlist (5 ps, 5 fF, typical corner), run once while this section was written and not
kept as a deck, had the keepers and inverters on separate supplies. X11 put 5.04 fC on f against
the 3.83 fC of the calculation, because it turns on while the pass device is still charging f,
and X2 drew 0.75 fC while it fought the fall of f_n. The inverter of Z drew 9.48 fC, of which
6.00 fC went to the load and 3.48 fC against the 3.53 fC of C_Z V.

### 2.4 Faults

The ratios that faults in rise_power and fall_power give at the typical corner are listed
below. They were computed on the fault cases of the test, which checks only that each fails.

| Fault in the Liberty | rise_power | fall_power | Sum with loads | Result |
|----------------------|------------|------------|----------------|--------|
| both tables doubled | 2.38 | 2.33 | 1.75 | fails |
| both tables halved | 0.60 | 0.58 | 0.77 | fails |
| load term taken twice | 0.38 | 0.34 | 0.65 | fails |
| load term not taken | 2.01 | 1.98 | 1.55 | fails |
| load term taken twice on rise, not on fall | 0.38 | 1.98 | 1.10 | fails |
| rise_power and fall_power swapped | 1.16 | 1.20 | 1.10 | passes, listed miss |

Note that a halved energy passes the sum with loads (0.77) and is caught by the internal
energies, and that a load term booked to the wrong edge leaves the sums unchanged and is caught
edge by edge.

The sense (rise_power belongs to Z rising) cannot be checked on this cell. Its two halves are
mirror images, so rise_power and fall_power differ by 3 % in the Liberty and by 0.5 % in the hand
calculation. The test of a swap is kept as a listed miss.

## 3. Slew at max_capacitance

### 3.1 Calculation

The output is taken as a capacitance charged or discharged by the device that drives it, with
the input edge a step (the 5 ps index):

```
t(20 to 80 %) = (C_max + C_own) * integral from 0.2 V to 0.8 V of dv / I(v)
```

C_max is the pin's `max_capacitance` in the Liberty. C_own is the output's own capacitance,
measured as in section 2.2 with the output moving by +1 and the other output by -1, as both
switch at once. I(v) is the current of the driving device with its gate fully on and its output
terminal at v, from a DC sweep of that device alone in 10 mV steps. Where the device is
saturated this is a constant-current charge, and where it is not, an RC. The driving devices are
given below.

| Output | Rise | Fall |
|--------|------|------|
| `dcvspg_xor2_x2` Z (drive 2) | three pMOS 0.4/0.13 um in parallel (X10, X12, X13), gate at 0 | nMOS 0.65/0.13 um (X8), gate at VDD |
| `dcvspg_xor2` Z (drive 1) | pass nMOS X5 0.65/0.13 um as a follower from A at VDD, or keeper pMOS X4 0.4/0.13 um with gate at 0, whichever current is larger | pass nMOS X5 from A at 0 |

The follower and the keeper of the drive-1 rise are taken one at a time, not added. The keeper
turns on only once Z_N has fallen, by which time the pass device is nearly off.

### 3.2 Results

The hand slews are compared with the Liberty's transition tables of the arc from A in the table
below, at an input slew of 5 ps and the load of `max_capacitance`.

| Output | Corner | C_max (fF) | C_own (fF) | Edge | Hand (ps) | Liberty (ps) | Ratio |
|--------|--------|------------|------------|------|-----------|--------------|-------|
| `dcvspg_xor2_x2` Z | typ_1p20V_25C | 50 | 1.999 | rise | 188.4 | 190.7 | 1.012 |
| | | | | fall | 177.8 | 185.0 | 1.041 |
| `dcvspg_xor2` Z | typ_1p20V_25C | 16 | 3.523 | rise | 210.3 | 227.3 | 1.081 |
| | | | | fall | 66.75 | 73.08 | 1.095 |
| `dcvspg_xor2_x2` Z | slow_1p08V_125C | 50 | 2.090 | rise | 296.6 | 299.6 | 1.010 |
| | | | | fall | 296.2 | 307.0 | 1.037 |
| `dcvspg_xor2` Z | slow_1p08V_125C | 16 | 3.591 | rise | 333.4 | 367.9 | 1.104 |
| | | | | fall | 111.4 | 121.7 | 1.093 |

### 3.3 Faults

The ratios that faults in the transition tables give at the typical corner are listed below,
rise first. They were computed on the fault cases of the test, which checks only that each
fails.

| Fault in the Liberty | `dcvspg_xor2_x2` Z | `dcvspg_xor2` Z |
|----------------------|--------------------|-----------------|
| both tables doubled | 2.02, 2.08, fails | 2.16, 2.19, fails |
| both tables halved | 0.51, 0.52, fails | 0.54, 0.55, fails |
| rise and fall swapped | 0.98, 1.07, passes, listed miss | 0.35, 3.41, fails |

The output inverter of `dcvspg_xor2_x2` is balanced, so its rise and fall differ by 3 % and a
swap cannot be seen. The drive-1 output rises three times slower than it falls, so a swap fails
on both edges.

## 4. Runs

The figures of sections 2.3 and 3.2 were printed by the command below, once for each corner.
Its run folders go to build/second unless `--runs` names another, and a scratch folder outside
the work tree was named for these runs.

```
PYTHONPATH=src python3 -m ebpass.char.second --liberty lib/ebpass_CORNER.lib --corner CORNER
```

The Liberty files are those of `make char` committed at d98c3fc (SHA-256 6a5d1fd9 for the
typical corner, b1dd1d86 for the slow corner). The extracted netlists are those of the same
build (SHA-256 f63710de for `dcvspg_xor2_x2`, 41bccbc9 for `dcvspg_xor2`). The test runs the
typical corner only, against lib/ebpass_typ_1p20V_25C.lib, and fails if that file is missing. It
gave 52 passes and the 2 listed misses in about 3 s.

## 5. Not covered

The items below are not compared with a hand calculation.

| Item | Reason |
|------|--------|
| Other cells, arcs, side states, slews and loads | one point of one cell is enough to catch a definition or booking fault, which the characteriser applies to every table |
| rise_power against fall_power, and rise against fall transition of drive-2 outputs | the cells are mirror images and their inverters are balanced (listed misses) |
| Short-circuit and contention current | left out of the hand energy, which is why it is low |
| Capacitance from per-area model parameters | the capacitances are measured small-signal, so they share the kit's capacitance equations with the characteriser, though not its transient runs or charge integration |
| Delay, pin capacitance and leakage | re-simulated by signoff |
| Slow corner in the test | run once with the command, section 4 |
| Energy drawn from the drivers of pass inputs | not in the Liberty (see *ebpass characterisation*, section 6) |
