# 275 pfdcp: a later reference cycle does not give the one-cycle charge
Seen: pfdcp deck, tt, scratch decks run with ngspice on the bench's netlist, 2026-12-21 14:40-15:00 UTC: a
phase-0 cycle repeated in the same transient after the first, in place of a new operating point, gave
0.2619 fC at code 4, 0.25 vdd with the cycles 20 ns apart, 0.2552 at 100 ns, 0.2243 at 300 ns and
0.2307 at 600 ns, against 0.2270 from its own operating point (7 fC/ns slope: up to 5 ps); code 15,
0.25 vdd: -0.2020 at 300 ns against -0.1577 (1.5 ps). With the cycles 20 ns apart, code 8, 0.5 vdd
moved by 0.0015 fC only. After a vctrl step of 0.125 vdd the charge settled over 150-300 ns.
Cause: a cycle leaves the detector and pump in another state than the operating point, whose pfd_wide
latch and sampling flop are held by .ic (note 265); no spacing up to 600 ns brings the charge back to the
operating point's. Not traced to one node.
Fix: none in the bench's method: each phase keeps its own operating point and a 10 ns transient, as
before. The bench got cheaper by measuring only what its rows read (pump figures moved to the pump bench),
no reset between sections, the 150 ps step on the crossing side only, and the dead zone and the held
currents only at the corners. Every phi0 against the deck before: tt and ss_hot within 0.0003 ps,
ff_cold within 0.62 ps (code 8, 0.75 vdd: both charges 0.012 fC higher), spe_max_ps and dead_zone_ps
unchanged (signoff sim pfdcp, 2026-12-21 14:35-15:10 UTC).
