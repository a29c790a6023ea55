# 030 cp: static phase error 30-55 ps from charge sharing at the up sources' drain node
Seen: pfdcp bench (ideal PFD stand-in, tt, 2026-12-20): net charge per cycle at zero phase was
-0.4 to -1.0 fC (phi0 = +27 to +55 ps at codes 4 and 8), and the slope for a leading reference was
75 % of Icp while the slope for a lagging one was 100 %.
Cause: the out path of each steered current had two series switches (steering + cp_en enable), the
dummy path one, so the sources' drain nodes (ps, ns; ~0.1 pF of unit drains) sat at different
voltages in the two states and shared that charge with vctrl at every switching.
Fix: an always-on copy of the enable switch in each dummy path (XMpd2, XMnd2), so ps and ns do not
move when the current is steered; pfdcp tt code 8, v50: phi0 -3.9 ps, slopes equal (26.8 uA both).
