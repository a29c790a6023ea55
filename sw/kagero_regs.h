/*
 * kagero_regs.h: register map of the kagero-clk PLL IP (the one source of the map).
 *
 * Port: 8-bit registers on the ref_clk domain, addressed by reg_addr[3:0]. A write is
 * reg_we = 1 with reg_addr and reg_wdata held over one rising edge of ref_clk; the register and
 * the analog controls it drives change at that edge. A read is reg_re = 1 over one rising
 * edge; reg_rdata holds the value from that edge until the next read. Reserved bits read 0.
 *
 * rtl/kagero_regs.sv implements this map; tests/test_regmap.py parses this file and checks
 * the RTL's addresses, fields and reset values against it (make test-logic).
 *
 * Built in this issue: the register block and the manual path. The sequencer, the fb
 * counters, the lock detector and the standby sequence come in the next issue; every field
 * that depends on them is marked "later" below and reads 0 until then.
 *
 * Macro names: KAGERO_<REG>_ADDR, KAGERO_<REG>_RESET, KAGERO_<REG>_<FIELD>_SHIFT and _MASK
 * (the mask is in place, already shifted), single-bit fields also as KAGERO_<REG>_<FIELD>.
 * Access: a register with KAGERO_<REG>_RW_MASK is read/write (those bits); one with
 * KAGERO_<REG>_W1C_MASK is write-1-to-clear; any other is read-only.
 */
#ifndef KAGERO_REGS_H
#define KAGERO_REGS_H

/* ---- CTRL (0x0, read/write) ------------------------------------------------------------
 * enable  : start the automatic sequence (later: read by the sequencer; no effect yet).
 * standby : drives pd (1 = standby: every block off but the bias core, codes kept).
 * manual  : 1 = the analog controls follow the registers (manual path, built here).
 *           0 = automatic (later); until the sequencer exists cp_en and preset stay 0 and
 *           band, icp, msel, vsel follow BAND, TRIM, RATIO, TAP in either mode.
 * restart : write 1 to restart the sequence (later); self-clearing, always reads 0.
 * cp_en   : pump live; reaches the cp_en output when manual = 1 and standby = 0.
 * preset  : drive vctrl and C1's plate to tap TAP.vsel; reaches the preset output when
 *           manual = 1 and standby = 0.
 */
#define KAGERO_CTRL_ADDR            0x0u
#define KAGERO_CTRL_RESET           0x00u
#define KAGERO_CTRL_RW_MASK         0x37u  /* bits a write stores and a read returns */
#define KAGERO_CTRL_ENABLE_SHIFT    0u
#define KAGERO_CTRL_ENABLE_MASK     0x01u
#define KAGERO_CTRL_ENABLE          0x01u
#define KAGERO_CTRL_STANDBY_SHIFT   1u
#define KAGERO_CTRL_STANDBY_MASK    0x02u
#define KAGERO_CTRL_STANDBY         0x02u
#define KAGERO_CTRL_MANUAL_SHIFT    2u
#define KAGERO_CTRL_MANUAL_MASK     0x04u
#define KAGERO_CTRL_MANUAL          0x04u
#define KAGERO_CTRL_RESTART_SHIFT   3u
#define KAGERO_CTRL_RESTART_MASK    0x08u
#define KAGERO_CTRL_RESTART         0x08u
#define KAGERO_CTRL_CP_EN_SHIFT     4u
#define KAGERO_CTRL_CP_EN_MASK      0x10u
#define KAGERO_CTRL_CP_EN           0x10u
#define KAGERO_CTRL_PRESET_SHIFT    5u
#define KAGERO_CTRL_PRESET_MASK     0x20u
#define KAGERO_CTRL_PRESET          0x20u

/* ---- RATIO (0x1, read/write) -----------------------------------------------------------
 * msel: feedback ratio N = 8 + 2*msel (M = 4 + msel), 0..4 -> N = 8..16.
 * A write above 4 is stored as 4 (pcount counts M = 4..8 only).
 */
#define KAGERO_RATIO_ADDR           0x1u
#define KAGERO_RATIO_RESET          0x04u
#define KAGERO_RATIO_RW_MASK        0x07u
#define KAGERO_RATIO_MSEL_SHIFT     0u
#define KAGERO_RATIO_MSEL_MASK      0x07u
#define KAGERO_RATIO_MSEL_MAX       4u
#define KAGERO_N_FROM_MSEL(m)       (8u + 2u * (m))

/* ---- BAND (0x2, read/write) ------------------------------------------------------------
 * band: ring capacitor bank code, 0 = no bank caps = fastest, 15 = slowest.
 */
#define KAGERO_BAND_ADDR            0x2u
#define KAGERO_BAND_RESET           0x00u
#define KAGERO_BAND_RW_MASK         0x0Fu
#define KAGERO_BAND_BAND_SHIFT      0u
#define KAGERO_BAND_BAND_MASK       0x0Fu

/* ---- TRIM (0x3, read/write) ------------------------------------------------------------
 * icp: pump current Icp = icp x Iunit, 0..15 (later: written by the trim, read back here).
 */
#define KAGERO_TRIM_ADDR            0x3u
#define KAGERO_TRIM_RESET           0x08u
#define KAGERO_TRIM_RW_MASK         0x0Fu
#define KAGERO_TRIM_ICP_SHIFT       0u
#define KAGERO_TRIM_ICP_MASK        0x0Fu

/* ---- TAP (0x4, read/write) -------------------------------------------------------------
 * vsel: preset tap k = 0..16, t_k = (24 + k)/64 * vdd; 8 = v50. A write above 16 is stored
 * as 16 (the ladder has 17 taps).
 */
#define KAGERO_TAP_ADDR             0x4u
#define KAGERO_TAP_RESET            0x08u
#define KAGERO_TAP_RW_MASK          0x1Fu
#define KAGERO_TAP_VSEL_SHIFT       0u
#define KAGERO_TAP_VSEL_MASK        0x1Fu
#define KAGERO_TAP_VSEL_MAX         16u

/* ---- STATUS (0x5, read-only; writes ignored) ---------------------------------------------
 * locked  : the lock output (later: lock detector; reads 0 now).
 * busy    : sequence running (later; reads 0 now).
 * standby : pd as driven to the analog (built: equals CTRL.standby).
 * no_band : no band reaches the target, FAIL (later; reads 0 now).
 * near_end: locked vctrl outside the middle half (later; reads 0 now).
 * state   : sequencer state (later; reads 0 now).
 */
#define KAGERO_STATUS_ADDR          0x5u
#define KAGERO_STATUS_RESET         0x00u
#define KAGERO_STATUS_LOCKED_SHIFT  0u
#define KAGERO_STATUS_LOCKED_MASK   0x01u
#define KAGERO_STATUS_LOCKED        0x01u
#define KAGERO_STATUS_BUSY_SHIFT    1u
#define KAGERO_STATUS_BUSY_MASK     0x02u
#define KAGERO_STATUS_BUSY          0x02u
#define KAGERO_STATUS_STANDBY_SHIFT 2u
#define KAGERO_STATUS_STANDBY_MASK  0x04u
#define KAGERO_STATUS_STANDBY       0x04u
#define KAGERO_STATUS_NO_BAND_SHIFT 3u
#define KAGERO_STATUS_NO_BAND_MASK  0x08u
#define KAGERO_STATUS_NO_BAND       0x08u
#define KAGERO_STATUS_NEAR_END_SHIFT 4u
#define KAGERO_STATUS_NEAR_END_MASK 0x10u
#define KAGERO_STATUS_NEAR_END      0x10u
#define KAGERO_STATUS_STATE_SHIFT   5u
#define KAGERO_STATUS_STATE_MASK    0xE0u

/* ---- STICKY (0x6, read / write 1 to clear) ---------------------------------------------
 * lol        : loss of lock seen (later: set by the lock detector; nothing sets it yet).
 * search_fail: no band reached the target (later: set by the sequencer; nothing sets it yet).
 * lock_seen  : lock was reached (later: set by the lock detector; nothing sets it yet).
 */
#define KAGERO_STICKY_ADDR              0x6u
#define KAGERO_STICKY_RESET             0x00u
#define KAGERO_STICKY_W1C_MASK          0x07u  /* bits a written 1 clears */
#define KAGERO_STICKY_LOL_SHIFT         0u
#define KAGERO_STICKY_LOL_MASK          0x01u
#define KAGERO_STICKY_LOL               0x01u
#define KAGERO_STICKY_SEARCH_FAIL_SHIFT 1u
#define KAGERO_STICKY_SEARCH_FAIL_MASK  0x02u
#define KAGERO_STICKY_SEARCH_FAIL       0x02u
#define KAGERO_STICKY_LOCK_SEEN_SHIFT   2u
#define KAGERO_STICKY_LOCK_SEEN_MASK    0x04u
#define KAGERO_STICKY_LOCK_SEEN         0x04u

/* ---- COUNT (0x7, read-only) ------------------------------------------------------------
 * count: fb count of the last window (later: fb counters; reads 0 now).
 */
#define KAGERO_COUNT_ADDR           0x7u
#define KAGERO_COUNT_RESET          0x00u
#define KAGERO_COUNT_COUNT_SHIFT    0u
#define KAGERO_COUNT_COUNT_MASK     0xFFu

/* ---- GAIN (0x8, read-only) -------------------------------------------------------------
 * gain: the trim's gain measurement (later: its encoding comes with the trim; reads 0 now).
 */
#define KAGERO_GAIN_ADDR            0x8u
#define KAGERO_GAIN_RESET           0x00u
#define KAGERO_GAIN_GAIN_SHIFT      0u
#define KAGERO_GAIN_GAIN_MASK       0xFFu

/* Addresses 0x9..0xF are unused: writes are ignored, reads return 0. */

#endif /* KAGERO_REGS_H */
