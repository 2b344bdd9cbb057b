# gm/ID tables of nfet_01v8 and pfet_01v8

The ladder solver's switch sizing and the TIA sizer take every transistor
figure from these tables: current density, gm/ID, gds/ID, the substrate
conductance of impact ionization, threshold, saturation voltage and gate
capacitances. This note describes the tables, their lookup, how far the
lookup can be trusted, what the tables say about headroom on a 1.62 V
supply, and how they changed when ngspice began to read the kit in its own
mode.

Tables 3 and 5 to 7 and figures 1 and 2 come from `make gmid-report` on
the tree on 08e3829 with the rebuilt tables, 2026-12-25 (the plots name the
run 08e3829). The CI time in section 7 comes from `.ci/run` on commits
9817960 and 11cd4a4, with the tables of the default mode.

## 1. Tables

One table holds one device at one process and one temperature. The
processes and temperatures are those of the specification's corners (tt, ss
and ff; -40, 27 and 125 C), read from the limits file, so 18 tables exist.
The supply voltage enters only through VDS. Each table is a text file
`tables/<device>_<process>_<temp>.tsv` (`m40` for -40 C). Its header names
the generator, the command, the kit, the model section, the simulator mode,
the grid, the definitions of gds and gsub, and the columns.

Table 1 lists the grid. Every point is one instance of W = 5 um, nf = 1.

| axis | values |
|---|---|
| L (um) | 0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1, 1.4, 2, 2.8, 4 |
| VGS (V) | 0 to 1.8 in steps of 0.05 |
| VDS (V) | 0.05, 0.1, 0.2, 0.3, 0.45, 0.65, 0.9, 1.3, 1.8 |
| VSB (V) | 0, 0.2, 0.45, 0.8, 1.2 |

The lengths include every edge of the kit's length bins up to 4 um (0.15,
0.18, 0.25, 0.5, 1, 2 and 4 um). For pfet_01v8 every voltage, the current
and vth are magnitudes.

Table 2 lists the columns. BSIM4 reports the gate capacitances without the
overlap capacitances, so the tables add them.

| column | unit | from the BSIM4 outputs |
|---|---|---|
| id_w | A/um | id / W |
| gm_id | 1/V | gm / id |
| gds_id | 1/V | gds / id |
| gsub_id | 1/V | (isub at VDS + 1 mV - isub at VDS - 1 mV) / 2 mV / id |
| vth | V | abs(vth) |
| vdsat | V | abs(vdsat) |
| cgg_w | fF/um | (cgg + cgso + cgdo) / W |
| cgs_w | fF/um | (-cgs + cgso) / W |
| cgd_w | fF/um | (-cgd + cgdo) / W |

gds is BSIM4's gds, the conductance of the channel alone. The drain also
carries isub, the substrate current of impact ionization, which flows from
drain to bulk and rises with VDS. gsub_id is its derivative in VDS per ID,
a central difference over two twin instances whose drains sit 1 mV below
and above VDS. The drain's output conductance is therefore gds + gsub. A
bin with impact ionization off gives gsub exactly 0. A negative gsub is
refused by the sweep and by the table reader.

With the overlap included, cgg_w agrees with the gate capacitance of an AC
run (-Im(I_g) / omega at 1 MHz) to within 3 %
(`tests/test_gmid_sweep.py::test_gate_capacitance_matches_an_ac_run`). Without it,
BSIM4's cgg was 7.5 % low at W 5 um, L 1 um, VGS and VDS 0.9 V, tt, 27 C
(28.8 fF against 31.1 fF, one probe run on 2026-12-25 that is not kept).

### 1.1 How the tables are made

`make tables` runs `python -m hoytrim.gmid.sweep sweep`. Each device at each
process and temperature is one ngspice run (`templates/benches/gmid_sweep.sp.j2`)
in its own folder under `build/runs/gmid/`, on one thread, with at most
`nproc` runs at once. The deck holds one instance for each length and two
twins of it, whose drains sit at VDS - 1 mV and VDS + 1 mV. For each pair of
VDS and VSB it sweeps VGS in a DC sweep and appends the saved BSIM4 outputs,
isub of the twins, and the drain, twin drain and bulk voltages as one plot
of the binary raw file `sweep.raw`. The models are those of the process's
section of `libs.tech/combined/sky130.lib.spice`, whose lines the deck
writes out as includes, because ngspice-45 takes about 5 s a run to find a
section through `.lib`.

Every run reads the kit in the kit's own mode. The run's `.spiceinit` holds
`set ngbehavior=hsa` and `set ng_nomodcheck`, the two settings of the kit's
own init file `libs.tech/ngspice/spinit` (`KIT_MODE` in `hoytrim/kit.py`),
and the table header's mode line repeats them. A deck or init line that sets
another mode is refused. The mode matters here because every device of the
tables sits on a bin edge. W 5 um is an edge of the width bins, and L 0.15,
0.18, 0.25, 0.5, 1, 2 and 4 um are edges of the length bins. The default
mode took the lower bin at such an edge, and hsa takes the upper one.
Section 6 lists what changed.

The tables were made by `python -m hoytrim.gmid.sweep sweep --jobs 6` on
2026-12-25 in 66 s wall. A second sweep of the same tree,
`python -m hoytrim.gmid.sweep sweep --jobs 1` on 2026-12-25, took 57 s wall,
and its 18 tables equal the committed ones byte for byte.

The raw file is read with spicelib's RawRead. The rebuild fails on a missing
or truncated raw file, a missing vector, a value that is not finite, a plot
count other than one for each pair of VDS and VSB, a plot whose gate, drain
or bulk voltages are not those of the grid, a twin drain more than 1e-9 V
from VDS - 1 mV or VDS + 1 mV, a drain current that is zero or flows the
wrong way, and a substrate current that falls with VDS.

The rebuilt tables go to `build/tables`. `python -m hoytrim.gmid.sweep
compare tables build/tables` then holds every value against the committed
table and fails on a relative difference over 2e-3, a missing or extra
table, another grid, or another kit, model, mode, temperature or gsub line
of the header. This own comparison stands in for signoff's `[[rebuilt]]`,
which compares exactly. The last printed digit of a value can round the
other way when ngspice runs on another processor. Two sweeps of the
default-mode tables on this machine, one on cores 0 and 1 and one on cores
2 to 4, gave identical values (2026-12-24). That was not repeated for the
tables of the kit's mode.

`make tables-commit` copies a rebuild over `tables/`. CI never runs it.

## 2. Lookup

`table(device, process, temp)` of `hoytrim/gmid/table.py` reads a
committed table. Its methods answer the sizers' questions:

| call | returns |
|---|---|
| `at(L, VGS, VDS, VSB)` | every column, gm_w, gds_w, gsub_w and gout_w per um, and fT = gm / (2 pi Cgg) |
| `vgs_for(L, VDS, VSB, id_w=...)` | the VGS that gives a current density |
| `vgs_for(L, VDS, VSB, gm_id=...)` | the VGS that gives a gm/ID |

gout_w = gds_w + gsub_w is the drain's output conductance per um. A sizer
that needs the conductance seen at a drain must take gout_w, because gds_w
leaves out impact ionization.

The lookup interpolates with PCHIP over log L, VGS, VDS and VSB, and
interpolates id_w, gds_id and gsub_id as logarithms. gsub_id is
interpolated as log(gsub_id + 1e-9 1/V), because whole bins give gsub
exactly 0. The offset is under 1e-6 of the least gds_id of the tables and
is taken off again, so a gsub of 0 looks up as exactly 0 and never below.
pygmid's lookup was read and not used. It loads only MATLAB files,
interpolates ID linearly over VGS, and answers a request off its grid with
a printed warning and NaN.

The sizers import only `hoytrim/gmid/table.py`, which loads no sweep,
report or plot code. The sweeps, the rebuild and the comparison are in
`hoytrim/gmid/sweep.py`, the reports and plots in `hoytrim/gmid/report.py`.
A test imports the lookup alone in a fresh interpreter and fails if
`hoytrim.gmid.sweep`, `hoytrim.gmid.report`, `hoytrim.spice`, spicelib or
matplotlib was loaded.

The lookup raises an error for a point outside the grid, an unknown device,
process, temperature or kit, and a missing or garbled table. It takes
lengths below 0.5 um only from the table (section 3).

gm/ID is flat in weak inversion and, for pfet_01v8, not even monotonic
there. At ss and -40 C, L 0.15 um, VDS 1.8 V and VSB 1.17 V, it falls to
20.7 1/V at VGS 0.7 V, rises to 21.6 1/V at 0.9 V, and then falls. `vgs_for(gm_id=...)`
therefore answers only on the falling branch that ends at VGS 1.8 V and
refuses a larger gm/ID. There the sizer must give ID/W instead.

## 3. Accuracy

Each row of table 3 holds 200 points (seed 11) at VGS 0.3 to 1.75 V and any
VDS and VSB of the grid's range. Points below 1 nA/um are left out. Each
point was run as an ngspice operating point of its own instance and looked
up in the table. "At VGS" looks up the point's VGS. "At ID/W" first finds
the VGS of the point's current density, which is the way a sizer uses the
table. Each cell gives the 95th percentile and the largest relative error
in %.

| device | corner | L (um) | points | id_w at VGS | gm_id at VGS | gds_id at VGS | cgg_w at VGS | vth | vdsat | gm_id at ID/W | gds_id at ID/W |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | tt 27 C | table's | 169 | 0.5 / 1.9 | 0.4 / 1.1 | 3.6 / 17.8 | 0.2 / 0.5 | 0.0 / 0.0 | 0.4 / 0.8 | 0.7 / 1.9 | 3.6 / 18.3 |
| nfet_01v8 | tt 27 C | 0.15 to 0.5 | 170 | 11.8 / 34.7 | 3.2 / 6.1 | 18.6 / 28.8 | 0.6 / 1.5 | 1.8 / 2.5 | 3.3 / 8.9 | 1.4 / 2.6 | 20.4 / 32.8 |
| nfet_01v8 | tt 27 C | 0.5 to 4 | 171 | 1.0 / 4.3 | 0.5 / 1.1 | 6.9 / 13.0 | 0.3 / 0.8 | 0.2 / 0.2 | 0.4 / 1.2 | 0.7 / 1.5 | 6.7 / 13.3 |
| nfet_01v8 | ss -40 C | table's | 152 | 0.4 / 2.3 | 0.4 / 1.1 | 2.8 / 11.3 | 0.2 / 0.6 | 0.0 / 0.0 | 0.5 / 1.0 | 0.6 / 1.0 | 2.8 / 11.4 |
| nfet_01v8 | ss -40 C | 0.15 to 0.5 | 159 | 9.3 / 49.4 | 3.3 / 8.7 | 16.6 / 22.0 | 0.4 / 1.8 | 1.1 / 1.8 | 5.9 / 13.1 | 2.2 / 5.5 | 19.2 / 27.6 |
| nfet_01v8 | ss -40 C | 0.5 to 4 | 159 | 1.0 / 3.5 | 0.8 / 1.1 | 5.3 / 10.1 | 0.3 / 0.6 | 0.1 / 0.1 | 0.6 / 0.9 | 0.9 / 2.4 | 5.6 / 10.5 |
| pfet_01v8 | tt 27 C | table's | 117 | 0.5 / 1.2 | 0.5 / 0.8 | 4.5 / 6.9 | 0.2 / 0.3 | 0.0 / 0.0 | 0.3 / 0.4 | 0.6 / 0.7 | 4.4 / 6.8 |
| pfet_01v8 | tt 27 C | 0.15 to 0.5 | 154 | 4.2 / 14.0 | 2.7 / 7.1 | 5.8 / 8.5 | 0.5 / 2.0 | 0.3 / 0.6 | 2.2 / 11.7 | 2.8 / 7.0 | 5.6 / 7.8 |
| pfet_01v8 | tt 27 C | 0.5 to 4 | 124 | 1.6 / 3.3 | 0.8 / 1.3 | 6.8 / 13.7 | 0.4 / 0.6 | 0.2 / 0.2 | 0.6 / 1.3 | 0.8 / 1.9 | 6.2 / 14.2 |
| pfet_01v8 | ss -40 C | table's | 95 | 0.6 / 1.8 | 0.8 / 1.3 | 2.2 / 5.3 | 0.2 / 0.5 | 0.0 / 0.0 | 0.4 / 0.9 | 0.9 / 1.3 | 1.8 / 5.3 |
| pfet_01v8 | ss -40 C | 0.15 to 0.5 | 130 | 5.7 / 12.2 | 1.4 / 2.7 | 5.5 / 11.4 | 0.6 / 1.4 | 0.3 / 0.5 | 2.4 / 4.7 | 1.2 / 2.6 | 5.4 / 10.2 |
| pfet_01v8 | ss -40 C | 0.5 to 4 | 96 | 2.1 / 3.3 | 1.0 / 1.6 | 5.5 / 15.2 | 0.4 / 1.0 | 0.1 / 0.2 | 0.7 / 1.1 | 1.1 / 1.7 | 6.3 / 15.9 |

On the table's lengths ID and gm are within 2.3 %. gds is the weakest column
(up to 18 %), because gds changes fast with VDS near saturation. Between the
table's lengths from 0.5 to 4 um ID is within 4.3 %. Below 0.5 um the
threshold moves fast with L, and ID missed by up to 49 %. The lookup
therefore takes a length below 0.5 um only from the table. The report holds
no column for gsub_id, so table 3 says nothing of its interpolation.

The tests hold one point of each device at tt, 27 C and at ss, -40 C against
an ngspice operating point (L 1 um, VGS 0.62 V for the nfet and 1.02 V for
the pfet, VDS 0.55 V, VSB 0.25 V, each between grid values). ID and gm must
agree to 2 %, vth to 1 % and cgg to 2 %.

The test `test_drain_output_conductance_of_the_pmos_cascode` holds the
drain's output conductance at the operating point of the amplifier's PMOS
cascode, MPCP of `design/tia.json` at corner ff_hot_hv. That is pfet_01v8
at ff, 125 C, L 1 um, VGS 0.8655 V, VDS 1.324 V and VSB 0.21 V (vdd 1.98 V
less the source node fp), read from the record when the test runs. A second
simulation (`tests/cases/gmid_gout_op.sp`) runs one instance of 5/1 at that
bias with twins on drains 2 mV below and above VDS, and differences their
drain terminal currents and their isub. The table's gout_w and gsub_w times
5 um must agree with these to 5 %, and gsub_id must exceed 0.15 of gds_id.
Table 4 lists the figures of the run on 2026-12-25, for one instance of
5/1.

| figure | table | ngspice | difference |
|---|---|---|---|
| gout = gds + gsub (nS) | 14.366 | 14.366 | -0.004 % |
| gsub (nS) | 2.583 | 2.589 | -0.2 % |

The table's gsub is 0.219 of its gds at this point. The bound of 0.15 lies
below that, because the record's VDS moves with each sizing and gsub / gds
falls to 0.19 at VDS 1.30 V. Without gsub the table's conductance would
miss the drain's by 18 %.

The grid was chosen from such runs, made in the default mode before the
grid was fixed and not kept. With VSB at 0, 0.4, 0.8 and 1.2 V the pfet
test point at ss, -40 C missed ID by 2.1 %. Grid points at 0.2 and 0.45 V brought it under 0.1 %, and
the largest ID error of 300 points at the table's lengths from 3.1 % to
2.4 %.

## 4. Width

The tables hold one instance of W = 5 um, and the kit's current is not
proportional to W. Table 5 compares one instance of width W with W / 5 um
times the table's current. Each device sits at the VGS where the table
gives 0.1 uA/um, with L 1 um, VDS 0.45 V and VSB 0.

| device | corner | VGS (V) | W 1 | W 2 | W 5 | W 10 | W 20 |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | tt 27 C | 0.543 | 0.972 | 0.996 | 0.999 | 1.050 | 1.061 |
| nfet_01v8 | ss -40 C | 0.614 | 0.708 | 0.935 | 1.000 | 1.098 | 1.121 |
| pfet_01v8 | tt 27 C | 0.995 | 2.649 | 1.465 | 0.999 | 0.824 | 0.786 |
| pfet_01v8 | ss -40 C | 1.128 | 2.765 | 1.593 | 0.999 | 0.800 | 0.758 |

A transistor must therefore be drawn and netlisted as whole instances of
W 5 um, never as one wider instance or with nf. On the same bias, one
instance of W 10 um with nf = 2 carried 1.3 % more than two instances of
5 um (nfet at ss, -40 C, one probe run on 2026-12-25 that is not kept). The
rule stands in the pending row of the MOS primitive. The switches may need
a narrower finger. At W 1 um the pfet carries 2.6 to 2.8 times the current
per um, so such a finger needs tables or runs of its own (pending row of
the switches).

The test `test_report_vgs_gives_its_current_in_one_wide_instance` holds the
figure of table 6 for W/L 10/1 against one instance of W 10 um and misses by
10 % at ss, -40 C. It stays in as a listed miss (strict xfail). Its
companion with an instance of 5 um passes.

## 5. Results

Figures 1 and 2 plot gm/ID against ID/W and fT against gm/ID at L 1 um,
VDS 0.45 V and VSB 0, for each process at -40 C (dashed) and 125 C (solid).
The three processes nearly coincide on these axes.

![nfet_01v8](gmid/nfet_01v8.png)

Figure 1. nfet_01v8.

![pfet_01v8](gmid/pfet_01v8.png)

Figure 2. pfet_01v8. At -40 C gm/ID stays near 21 1/V from 0.01 to
0.1 uA/um.

The processes differ little because the kit's corner sections move the
threshold by only 15 mV for the nfet and 10 mV for the pfet
(`sw_vth0` in the kit's fet parameter files). Temperature moves it far more.

Table 6 lists |VGS| at VDS 0.45 V and VSB 0. W/L 10/1 means two instances
of 5/1.

| device | W/L (um) | ID | tt -40 C | tt 27 C | tt 125 C | ss -40 C | ss 27 C | ss 125 C | ff -40 C | ff 27 C | ff 125 C |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 10/1 | 1 uA | 0.598 | 0.543 | 0.468 | 0.614 | 0.560 | 0.484 | 0.581 | 0.527 | 0.451 |
| nfet_01v8 | 10/1 | 0.1 uA | 0.518 | 0.447 | 0.343 | 0.535 | 0.464 | 0.360 | 0.501 | 0.430 | 0.326 |
| nfet_01v8 | 10/4 | 1 uA | 0.619 | 0.571 | 0.505 | 0.635 | 0.587 | 0.521 | 0.603 | 0.555 | 0.489 |
| nfet_01v8 | 10/4 | 0.1 uA | 0.535 | 0.469 | 0.374 | 0.551 | 0.485 | 0.390 | 0.519 | 0.453 | 0.358 |
| pfet_01v8 | 10/1 | 1 uA | 1.115 | 0.995 | 0.823 | 1.128 | 1.008 | 0.836 | 1.102 | 0.981 | 0.809 |
| pfet_01v8 | 10/1 | 0.1 uA | 1.007 | 0.862 | 0.673 | 1.020 | 0.875 | 0.686 | 0.994 | 0.849 | 0.659 |
| pfet_01v8 | 10/4 | 1 uA | 1.214 | 1.112 | 0.959 | 1.225 | 1.123 | 0.971 | 1.203 | 1.101 | 0.948 |
| pfet_01v8 | 10/4 | 0.1 uA | 1.099 | 0.970 | 0.784 | 1.110 | 0.980 | 0.795 | 1.088 | 0.959 | 0.773 |

Table 7 lists the tail node of an nfet_01v8 pair with its gates at
vcm = 0.81 V, half of the lowest supply. The source of each device is the
tail node, so its VSB equals the tail voltage and the body effect is
included.

| device | W/L (um) | ID | tt -40 C | tt 27 C | tt 125 C | ss -40 C | ss 27 C | ss 125 C | ff -40 C | ff 27 C | ff 125 C |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 10/1 | 1 uA | 0.172 | 0.217 | 0.279 | 0.159 | 0.203 | 0.265 | 0.186 | 0.231 | 0.293 |
| nfet_01v8 | 10/1 | 0.1 uA | 0.237 | 0.294 | 0.377 | 0.223 | 0.280 | 0.363 | 0.250 | 0.308 | 0.391 |
| nfet_01v8 | 10/4 | 1 uA | 0.154 | 0.194 | 0.247 | 0.141 | 0.181 | 0.234 | 0.168 | 0.207 | 0.260 |
| nfet_01v8 | 10/4 | 0.1 uA | 0.222 | 0.276 | 0.351 | 0.209 | 0.262 | 0.338 | 0.235 | 0.289 | 0.364 |

The test `test_pair_tail_node_gives_its_current_in_an_operating_point`
holds the cell of 10/1 at 1 uA, ss, -40 C against an ngspice operating point
of one 5 um instance at that bias, which must carry 0.5 uA to within 2 %.

### 5.1 Headroom on 1.62 V

The amplifier's inputs sit at vcm = 0.81 V at the lowest supply.

- An nfet input pair leaves its tail node at 0.14 V or more (10/4 at 1 uA,
  ss, -40 C). The tail current source gets that as its VDS. A wider pair in
  weak inversion lowers VGS by about n UT ln 10, about 60 mV at -40 C for
  ten times W/L, and raises the tail node by somewhat less, because the
  body effect takes back part of it.
- One nfet gate drop is 0.45 to 0.64 V at 1 uA, so a stack of two fits
  1.62 V with 0.35 V or more to spare.
- One pfet gate drop is 0.81 to 1.23 V at 1 uA. Two are 1.62 to 2.45 V,
  which reaches or passes 1.62 V. No pfet bias may stack two gate drops. A
  pfet pair with its gates at 0.81 V would need its tail at 0.81 + 1.13 =
  1.94 V at ss, -40 C (10/1 at 1 uA), above the supply, so the input pair
  must be nfet_01v8.
- In a transmission gate at vcm, the pfet half sees |VGS| = 0.81 V at 1.62 V.
  At ss, -40 C that carries less than 0.1 uA in 10/1, so the nfet half
  carries the current.

## 6. Change from the default-mode tables

The tables committed at 08e3829 were made in ngspice's default mode and
had no gsub_id column. Table 8 lists the largest change per device and column
between those and the tables of the kit's mode, over the whole grid and at
L 1 and 2 um, the lengths of the amplifier. Each change is new against old,
in % of the old value, and in mV for vth. gout_id is the new gds_id +
gsub_id against the old gds_id, the drain's output conductance per ID. Only
points with id_w above 1 nA/um in both tables count. The figures come from a
comparison script over every such point, run on 2026-12-25 and not kept.

| device | column | whole grid | where | L 1 and 2 um | where |
|---|---|---|---|---|---|
| nfet_01v8 | gds_id | -50.1 % | ff 125 C, L 0.18, VDS 1.8, VSB 1.2, VGS 0.95, 0.2361 to 0.1179 1/V | +1.8 % | ff 125 C, L 1, VDS 0.9, VSB 1.2, VGS 1.8 |
| nfet_01v8 | gm_id | +19.1 % | ff -40 C, L 0.18, VDS 1.8, VSB 1.2, VGS 0.95, 13.88 to 16.53 1/V | -0.6 % | ff -40 C, L 1, VDS 0.05, VSB 0.8, VGS 1.8 |
| nfet_01v8 | id_w | +87.7 % | ss -40 C, L 0.18, VDS 1.8, VSB 0.45, VGS 0.6, 3.498e-9 to 6.566e-9 A/um | -1.2 % | ss -40 C, L 1, VDS 1.8, VSB 1.2, VGS 0.7 |
| nfet_01v8 | vth | +29.6 mV | ff -40 C, L 0.18, VDS 1.8, VSB 1.2 | +1.1 mV | ff 125 C, L 1, VDS 0.05, VSB 0 |
| nfet_01v8 | gout_id | -49.4 % | as gds_id | +4.8 % | ff 125 C, L 1, VDS 1.8, VSB 0, VGS 0.65 |
| pfet_01v8 | gds_id | +37.1 % | ff -40 C, L 0.7, VDS 1.8, VSB 1.2, VGS 1.35 | +15.8 % | ff -40 C, L 1, VDS 1.8, VSB 1.2, VGS 1.4 |
| pfet_01v8 | gm_id | +9.5 % | ff 125 C, L 0.18, VDS 1.8, VSB 0, VGS 0.75 | -0.3 % | ss 125 C, L 1, VDS 1.3, VSB 0, VGS 1.8 |
| pfet_01v8 | id_w | +50.1 % | ss 125 C, L 0.18, VDS 1.8, VSB 0, VGS 0.2 | +1.1 % | ff -40 C, L 1, VDS 1.8, VSB 1.2, VGS 1.3 |
| pfet_01v8 | vth | +36.1 mV | ff 125 C, L 0.18, VDS 1.8, VSB 0 | +0.5 mV | ss -40 C, L 1, VDS 1.8, VSB 1.2 |
| pfet_01v8 | gout_id | +198 % | ff -40 C, L 1, VDS 1.8, VSB 1.2, VGS 1.45, 0.01611 to 0.04794 1/V | +198 % | the same point |

The large changes lie at the short lengths. At L 1 and 2 um ID, gm/ID and
vth moved by 1.2 % and 1.1 mV or less. There gds_id moved by up to 15.8 %
and the drain's output conductance by up to 198 %, through the new gsub of
the pfet at ff.

Table 9 lists the largest gsub_id / gds_id of the new tables, over points
above 1 nA/um.

| device | gsub_id / gds_id | where |
|---|---|---|
| pfet_01v8 | 1.81 | ff 125 C, L 1, VDS 1.8, VSB 0, VGS 0.9 (gds_id 0.0168, gsub_id 0.03037 1/V) |
| nfet_01v8 | 0.071 | ff -40 C, L 0.7, VDS 1.8, VSB 0 |

For pfet_01v8, gsub matters only at ff and L 0.7 to 1.4 um, where it
reaches 0.73, 1.81 and 0.98 of gds at L 0.7, 1 and 1.4 um. At tt and ss it
stays below 6e-4 of gds at every length. The amplifier's pfets at L 1 um
therefore see a large gsub only at ff. For nfet_01v8, gsub stays below
0.071 of gds at every process. Impact ionization is off in whole bins,
where gsub is exactly 0. These are pfet_01v8 at ss from L 0.5 to 1.4 um and
at ff at L 0.18 and 0.5 um, and nfet_01v8 at ff at L 0.15 um.

## 7. Size and time

The 18 tables take 23.8 MB, about 1.32 MB each (7.5 MB when compressed
with gzip). The default-mode tables took 20.8 MB. The sweep that made the
tables is timed in section 1.1. `make tables` from a clean build, rebuild and
comparison, took 0.8 minutes on 2 cores for the default-mode tables
(`.ci/run` under `taskset -c 0,1` on commits 9817960 and 11cd4a4;
doc/design_review.rst, R10). That was not repeated for the tables of the
kit's mode, whose decks hold three times the instances. The tests of
`tests/test_gmid_sweep.py` and `tests/test_gmid_report.py` make 11 ngspice
runs.
