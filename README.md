# cuemix

cuemix is a mixer-first low-IF receiver front end for the 902 to 928 MHz band on SKY130
(sky130A, 1.71 to 1.89 V, -40 to 85 C). The 50 ohm antenna port drives a 4-path passive
mixer with no LNA in front. Two transimpedance amplifiers give I and Q at 5 MHz, a trimmed
vector modulator corrects their gain and phase error, and a passive RC-CR split into a
summing TIA cancels the image (LO - 5 MHz) by Hartley recombination. There is one
differential IF output, and a test-pin buffer lets a production tester read it.

Every block is a hand-written SPICE subcircuit of kit devices in `cells/`, sized from gm/ID
and inverter-delay tables that `tools/gmid.py` builds from ngspice sweeps. The top level is
`top/cuemix.spice`. en low powers every block down (ctrl gates each enable with en), and the
production trim sets the gain and phase codes from what a tester sees at the test pins.

## Block diagram

```
              rfin (50 ohm port)
                |  rfin: 25 pF MIM
                v
   +------ mixcore ------+  bb0/bb180  +-----+ ip/in  +---------+ I'  -R->  +--------+ ifp/ifn
   | 4 NMOS switches     |------------>| tia |------->|         |           |        |--> 2 pF each
   | final LO inverters  |  bb90/bb270 +-----+        |   vm    | -Q' -C->  | sumtia |
   +---------^-----------+------------>| tia |------->| g, p    |           +---+----+
             | lo0..lo270_pre (25 %)   +-----+ qp/qn  +---------+               |      +------+ tpp/tpn
   +---------+----------------------+                                           +----->| tbuf |--> 10 pF each
   | clkgen: master-slave /2,       |<-- clk2x_p/n (2 x LO, 50 ohm, 40 ps edges)       +------+
   | 25 % gates, gating, drivers    |--> clk_ctl = clk2x/16 --> ctrl <-- en, mode[1:0]
   +--------------------------------+       ctrl --> lo_en, i_en, q_en, tbuf_en ; en --> bias
   bias: beta-multiplier with start-up, 20 uA to each block     gcode[6:0], pcode[6:0] --> vm
```

## Results

TBD

## Set-up and use

Two commands do everything on a fresh machine with the tools below installed. The first runs
the receiver bench at the typical corner and prints its gain and image rejection. The second
builds the sizing tables and passes the tests, and is what CI calls.

```
make rx
make all
```

`signoff` is a required tool: it is the project's sign-off command, and CI runs
`signoff run signoff/cuemix.toml` whole after the tests. Only its last line SIGNOFF PASS
means signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`,
which lists what is not met or not built yet. `make bench BENCH=s11 CORNER=ss_hot` runs one
bench at one corner while designing, and `make crossed` runs the block benches at the
crossed corners.

The other tools are ngspice 45 with KLU, the SKY130 kit under `$PDK_ROOT`, and Python 3 with
NumPy, pytest and matplotlib (`requirements.txt`, which `make` installs; matplotlib only draws `doc/plots`).

## Layout of the repository

| folder | what it holds |
|---|---|
| `cells/` | one subcircuit a block: bias, rfin, clkgen, mixcore, tia, vm, sumtia, tbuf, ctrl |
| `top/` | the top level `cuemix`, and the reset state that settled benches start from |
| `benches/` | ngspice decks: the sign-off benches, the blocks' own benches (`blk_*`), the clk2x and code-pin sources they share, and `crossed.toml` for the crossed corners |
| `tools/` | sizing tables, the shared DFT and loop-gain routines, the trim, bench post-processing, the results and CPU tables |
| `tests/` | tests of the measurement code; `tests/cases/` holds inputs the project wrote, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, plots |
