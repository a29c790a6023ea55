# 163 with the nbias filter the ring's current follows vctrl for microseconds
Seen: preset bench (signoff sim signoff/kagero.toml preset, 2026-12-21, the tree of 01:22-01:28 UTC with
the nbias filter of note 184 and c2d at 4x current): freq_err_pct 1.39 (ss_hot), 1.39 (ff_cold),
1.75 (sf_cold), 3.47 (fs_cold), the v25 window worst, code_err_pct -6.7 to -16.8 %; the same decks before
these changes read at most 0.10 % and 0.91 %. At fs_cold nbias sat 6.6 mV below the diode's node (nbd)
in the v50 window and 16 mV below it in the v25 window; with the 2 MOhm filter resistor replaced by 1 Ohm
(scratch run, fs_cold) the windows read -0.049, +0.016, -0.084 % and the code +0.56 %. The tree of
02:04-02:10 UTC (c2d's tails in stacks of four): 1.02 / 1.14 / 0.86 / 1.18 / 0.34 % at tt / ss_hot /
ff_cold / sf_cold / fs_cold, code -5.6 / -7.4 / -3.6 / -4.7 / -1.4 %; the resistor shorted, 0.071 % at
tt and 0.178 % at sf_cold, code 0.56 and 1.03 % (scratch).
Cause: nbias is fed through 2 MOhm. In a dc operating point it equals the diode's node within 2 uV at
any vctrl, and with vctrl held the running ring moves it by < 0.4 mV (bias, c2d and ring, fs_cold,
scratch decks): no dc current. Likely, the gate charge of c2d's tails follows their drains, which sit under
the input pair's sources and so follow vctrl; each preset step puts that charge onto nbias, and the
filter (time constant ~10 us) gives it back slower than the windows last. A millivolt of nbias moves
every tail of the ring.
Fix: open (signoff/pending, kagero:spec:preset_settle). The preset buffer takes nothing from nbias any
more (note 161); what else draws on the filtered node, or a lower filter resistance, is still to be
chosen.
