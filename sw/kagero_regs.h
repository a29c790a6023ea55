/* Register map of kagero-clk: 8-bit registers on the ref_clk domain, reg_addr[3:0]. */
#ifndef KAGERO_REGS_H
#define KAGERO_REGS_H

/* ---- CTRL (0x0, read/write) ------------------------------------------------------------
 * enable  : with manual = 0, the automatic sequence runs; written 0 -> 1, a cold start.
 *           With manual = 1, lets cp_en and preset reach their outputs.
 * standby : drives pd (1 = standby: every block off but the bias core; codes and the
 *           lock-point tap kept; exit bias, preset, close). pd is also high while rst_n is
 *           low, until the first ref_clk edge after the release.
 * manual  : 1 = band, icp, msel, vsel follow BAND, TRIM, RATIO, TAP, and cp_en, preset follow
 *           CTRL (manual path). With enable = 0 the same holds, cp_en and preset stay 0.
 * restart : write 1 in automatic mode for a cold start; never stored, reads 0.
 * cp_en   : pump live; reaches the cp_en output when enable = 1, manual = 1 and standby = 0.
 * preset  : drive vctrl and C1's plate to tap TAP.vsel; reaches the preset output when
 *           enable = 1, manual = 1 and standby = 0.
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
 * msel: feedback ratio N = 8 + 2*msel (M = 4 + msel), 0..4 -> N = 8..16; in automatic mode
 * the target. A write above 4 is stored as 4 (pcount counts M = 4..8 only). In automatic
 * mode a change keeps the band and the trim counts when the new target count 16 N lies
 * between them (new code and tap, preset, close), else searches again; a write of the
 * present value does nothing.
 */
#define KAGERO_RATIO_ADDR           0x1u
#define KAGERO_RATIO_RESET          0x04u
#define KAGERO_RATIO_RW_MASK        0x07u
#define KAGERO_RATIO_MSEL_SHIFT     0u
#define KAGERO_RATIO_MSEL_MASK      0x07u
#define KAGERO_RATIO_MSEL_MAX       4u
#define KAGERO_N_FROM_MSEL(m)       (8u + 2u * (m))

/* ---- BAND (0x2, read/write) ------------------------------------------------------------
 * band: ring capacitor bank code, 0 = no bank caps = fastest, 15 = slowest. Reads the band
 * driven. In automatic mode a write of another band trims again in that band; when the target
 * lies outside that band and the one step the trim allows, the band is searched again, once.
 */
#define KAGERO_BAND_ADDR            0x2u
#define KAGERO_BAND_RESET           0x00u
#define KAGERO_BAND_RW_MASK         0x0Fu
#define KAGERO_BAND_BAND_SHIFT      0u
#define KAGERO_BAND_BAND_MASK       0x0Fu

/* ---- TRIM (0x3, read/write) ------------------------------------------------------------
 * icp: pump current Icp = icp x Iunit, 0..15. Reads the code driven (the trim's code in
 * automatic mode); a write sets the manual value.
 */
#define KAGERO_TRIM_ADDR            0x3u
#define KAGERO_TRIM_RESET           0x08u
#define KAGERO_TRIM_RW_MASK         0x0Fu
#define KAGERO_TRIM_ICP_SHIFT       0u
#define KAGERO_TRIM_ICP_MASK        0x0Fu

/* ---- TAP (0x4, read/write) -------------------------------------------------------------
 * vsel: preset tap j = 0..32 at (48 + j)/128 * vdd: even j the ladder's tap t_(j/2), odd j
 * midway between two; 0 = v25, 16 = v50, 32 = v75. A write above 32 is stored as 32 (33 taps).
 * Reads the tap driven; a write sets the manual value.
 */
#define KAGERO_TAP_ADDR             0x4u
#define KAGERO_TAP_RESET            0x10u
#define KAGERO_TAP_RW_MASK          0x3Fu
#define KAGERO_TAP_VSEL_SHIFT       0u
#define KAGERO_TAP_VSEL_MASK        0x3Fu
#define KAGERO_TAP_VSEL_MAX         32u

/* ---- STATUS (0x5, read-only; writes ignored) ---------------------------------------------
 * locked  : the lock output.
 * busy    : sequence running (bias, search, trim, preset, close).
 * standby : pd as driven to the analog (still 1 at the first edge after the reset's release).
 * no_band : no band reaches the target (state FAIL).
 * near_end: locked with vctrl below 0.3 or above 0.7 vdd (vc_lo, vc_hi); no loss of lock.
 * state   : KAGERO_STATE_* below.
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
#define KAGERO_STATE_IDLE           0u  /* manual, disabled or standby */
#define KAGERO_STATE_BIAS           1u
#define KAGERO_STATE_SEARCH         2u
#define KAGERO_STATE_TRIM           3u
#define KAGERO_STATE_PRESET         4u
#define KAGERO_STATE_CLOSE          5u
#define KAGERO_STATE_LOCKED         6u
#define KAGERO_STATE_FAIL           7u

/* ---- STICKY (0x6, read / write 1 to clear) ---------------------------------------------
 * lol        : loss of lock, or no lock within 256 cycles of closing.
 * search_fail: no band reached the target.
 * lock_seen  : lock was reached.
 * gap        : the reference stopped (feedback-domain watchdog).
 */
#define KAGERO_STICKY_ADDR              0x6u
#define KAGERO_STICKY_RESET             0x00u
#define KAGERO_STICKY_W1C_MASK          0x0Fu  /* bits a written 1 clears */
#define KAGERO_STICKY_LOL_SHIFT         0u
#define KAGERO_STICKY_LOL_MASK          0x01u
#define KAGERO_STICKY_LOL               0x01u
#define KAGERO_STICKY_SEARCH_FAIL_SHIFT 1u
#define KAGERO_STICKY_SEARCH_FAIL_MASK  0x02u
#define KAGERO_STICKY_SEARCH_FAIL       0x02u
#define KAGERO_STICKY_LOCK_SEEN_SHIFT   2u
#define KAGERO_STICKY_LOCK_SEEN_MASK    0x04u
#define KAGERO_STICKY_LOCK_SEEN         0x04u
#define KAGERO_STICKY_GAP_SHIFT         3u
#define KAGERO_STICKY_GAP_MASK          0x08u
#define KAGERO_STICKY_GAP               0x08u

/* ---- COUNT (0x7, read-only) ------------------------------------------------------------
 * count: fb count of the last window: rising edges over 32 cycles in the search, half the
 *        count of both edges over 64 cycles in the trim (v25, v75, then v50).
 */
#define KAGERO_COUNT_ADDR           0x7u
#define KAGERO_COUNT_RESET          0x00u
#define KAGERO_COUNT_COUNT_SHIFT    0u
#define KAGERO_COUNT_COUNT_MASK     0xFFu

/* ---- GAIN (0x8, read-only) -------------------------------------------------------------
 * gain: the trim's Delta = c75 - c25, both fb edges over 64 cycles at N = 8, 255 at most.
 */
#define KAGERO_GAIN_ADDR            0x8u
#define KAGERO_GAIN_RESET           0x00u
#define KAGERO_GAIN_GAIN_SHIFT      0u
#define KAGERO_GAIN_GAIN_MASK       0xFFu

/* Addresses 0x9..0xF are unused: writes are ignored, reads return 0. */

#endif /* KAGERO_REGS_H */
