Written by `tclsh char/between.tcl reports/interpolation.md` on commit 6e73cf5.

# Interpolation between grid points

Each of inv_1, buf_2, clkbuf_4 was simulated at tt_025C_1v80 and ss_100C_1v60 at the 60 points that lie at the geometric midpoints of neighbouring grid slews and loads, in one ngspice run per cell and corner through char::deck, from the extracted netlists in build/extracted. OpenSTA 3.1.0 read the same points from build/views/lib/flint12t__CORNER.lib with report_dcalc, one run per point; it interpolates the tables linearly in slew and load. Both Liberty files are those that `make all` left there, the later written at 2026-12-19 23:26 UTC. The study ran on commit 6e73cf5 and took 86 s. The work tree had uncommitted changes in 1 path, none of them read by the study.

A difference is the interpolated value less the simulated one, so a negative delay difference is optimistic. The bar is 5% of the simulated value or 2 ps, whichever is larger. The worst point of a table is the one that takes the largest share of that bar, so where the simulated value is under 40 ps the 2 ps arm decides, and a simulated value near zero needs no percentage to be judged. The last column gives the largest difference in ps, which can lie at another point.

| Cell | Corner | Table | Slew (ns) | Load (pF) | Simulated (ps) | Difference (ps) | Difference | Share of bar | Points past bar | Bar | Largest difference (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| flint12t__inv_1 | tt_025C_1v80 | cell_rise | 0.650743 | 0.0133807 | 396.95 | -11.40 | -2.9% | 0.57 | 0 of 60 | meets | -21.27 at 1.3051 ns, 0.0342246 pF |
| flint12t__inv_1 | tt_025C_1v80 | cell_fall | 1.3051 | 0.00204531 | 42.83 | -2.34 | -5.5% | 1.09 | 1 of 60 | fails | -24.95 at 1.3051 ns, 0.0875383 pF |
| flint12t__inv_1 | tt_025C_1v80 | rise_transition | 0.650743 | 0.0342246 | 406.58 | +12.37 | +3.0% | 0.61 | 0 of 60 | meets | +22.81 at 1.3051 ns, 0.0875383 pF |
| flint12t__inv_1 | tt_025C_1v80 | fall_transition | 0.650743 | 0.0875383 | 421.72 | +13.21 | +3.1% | 0.63 | 0 of 60 | meets | +13.21 at 0.650743 ns, 0.0875383 pF |
| flint12t__buf_2 | tt_025C_1v80 | cell_rise | 0.650743 | 0.00698312 | 232.88 | -3.57 | -1.5% | 0.31 | 0 of 60 | meets | -3.57 at 0.650743 ns, 0.00698312 pF |
| flint12t__buf_2 | tt_025C_1v80 | cell_fall | 0.650743 | 0.0200484 | 419.46 | -5.70 | -1.4% | 0.27 | 0 of 60 | meets | -5.70 at 0.650743 ns, 0.0200484 pF |
| flint12t__buf_2 | tt_025C_1v80 | rise_transition | 1.3051 | 0.0200484 | 130.94 | +2.67 | +2.0% | 0.41 | 0 of 60 | meets | +2.67 at 1.3051 ns, 0.0200484 pF |
| flint12t__buf_2 | tt_025C_1v80 | fall_transition | 0.213714 | 0.000847198 | 23.51 | +0.69 | +2.9% | 0.35 | 0 of 60 | meets | +3.47 at 1.3051 ns, 0.16525 pF |
| flint12t__clkbuf_4 | tt_025C_1v80 | cell_rise | 0.650743 | 0.00777054 | 266.96 | -4.21 | -1.6% | 0.32 | 0 of 60 | meets | -4.55 at 0.650743 ns, 0.0232833 pF |
| flint12t__clkbuf_4 | tt_025C_1v80 | cell_fall | 0.650743 | 0.0232833 | 420.18 | -5.51 | -1.3% | 0.26 | 0 of 60 | meets | -5.51 at 0.650743 ns, 0.0232833 pF |
| flint12t__clkbuf_4 | tt_025C_1v80 | rise_transition | 1.3051 | 0.0697646 | 204.59 | +3.80 | +1.9% | 0.37 | 0 of 60 | meets | +3.80 at 1.3051 ns, 0.0697646 pF |
| flint12t__clkbuf_4 | tt_025C_1v80 | fall_transition | 1.3051 | 0.0697646 | 153.54 | +2.53 | +1.6% | 0.33 | 0 of 60 | meets | +3.37 at 1.3051 ns, 0.209039 pF |
| flint12t__inv_1 | ss_100C_1v60 | cell_rise | 0.650743 | 0.0133807 | 483.22 | -11.83 | -2.4% | 0.49 | 0 of 60 | meets | -19.47 at 1.3051 ns, 0.0342246 pF |
| flint12t__inv_1 | ss_100C_1v60 | cell_fall | 0.650743 | 0.0133807 | 298.61 | -10.48 | -3.5% | 0.70 | 0 of 60 | meets | -23.06 at 1.3051 ns, 0.0875383 pF |
| flint12t__inv_1 | ss_100C_1v60 | rise_transition | 0.372925 | 0.0133807 | 227.79 | +6.95 | +3.0% | 0.61 | 0 of 60 | meets | +22.13 at 1.3051 ns, 0.0875383 pF |
| flint12t__inv_1 | ss_100C_1v60 | fall_transition | 0.372925 | 0.0342246 | 249.50 | +7.96 | +3.2% | 0.64 | 0 of 60 | meets | +17.68 at 1.3051 ns, 0.0875383 pF |
| flint12t__buf_2 | ss_100C_1v60 | cell_rise | 0.650743 | 0.00698312 | 381.33 | -4.43 | -1.2% | 0.23 | 0 of 60 | meets | -4.43 at 0.650743 ns, 0.00698312 pF |
| flint12t__buf_2 | ss_100C_1v60 | cell_fall | 0.650743 | 0.0200484 | 541.65 | -6.75 | -1.2% | 0.25 | 0 of 60 | meets | -6.75 at 0.650743 ns, 0.0200484 pF |
| flint12t__buf_2 | ss_100C_1v60 | rise_transition | 1.3051 | 0.0200484 | 177.06 | +2.58 | +1.5% | 0.29 | 0 of 60 | meets | +2.58 at 1.3051 ns, 0.0200484 pF |
| flint12t__buf_2 | ss_100C_1v60 | fall_transition | 0.372925 | 0.000847198 | 34.62 | +1.16 | +3.4% | 0.58 | 0 of 60 | meets | +3.38 at 1.3051 ns, 0.16525 pF |
| flint12t__clkbuf_4 | ss_100C_1v60 | cell_rise | 0.650743 | 0.0232833 | 470.20 | -5.72 | -1.2% | 0.24 | 0 of 60 | meets | -5.72 at 0.650743 ns, 0.0232833 pF |
| flint12t__clkbuf_4 | ss_100C_1v60 | cell_fall | 0.650743 | 0.0232833 | 536.02 | -6.31 | -1.2% | 0.24 | 0 of 60 | meets | -6.31 at 0.650743 ns, 0.0232833 pF |
| flint12t__clkbuf_4 | ss_100C_1v60 | rise_transition | 1.3051 | 0.0697646 | 276.17 | +3.65 | +1.3% | 0.26 | 0 of 60 | meets | +3.65 at 1.3051 ns, 0.0697646 pF |
| flint12t__clkbuf_4 | ss_100C_1v60 | fall_transition | 0.372925 | 0.000865497 | 34.97 | +1.06 | +3.0% | 0.53 | 0 of 60 | meets | +2.89 at 1.3051 ns, 0.209039 pF |

23 of 24 tables meet the bar at every midpoint.

# Points past the bar

| Cell | Corner | Table | Slew (ns) | Load (pF) | Simulated (ps) | Interpolated (ps) | Difference (ps) | Difference | Share of bar |
|---|---|---|---|---|---|---|---|---|---|
| flint12t__inv_1 | tt_025C_1v80 | cell_fall | 1.3051 | 0.00204531 | 42.83 | 40.48 | -2.34 | -5.5% | 1.09 |
