// Constants of the trim law, shared by the sequencer, the loop bench and the model.
package kagero_pkg;

    // TARGET CROSSOVER
    // bw / f_c = 1.34-1.41 in the model at every corner (CI run of 2026-12-21 04:04 UTC): 1.8 MHz
    // centres the trimmed spread in 1.7-3.4 MHz
    localparam real FC_TARGET_HZ = 1.8e6;

    // PUMP RATIO
    localparam real RHO = 0.0178;           // Icp(1) R / VDD: Icp(8) R / VDD = 0.1428 (pfdcp, tt, 2026-12-21)

    // TRIM CONSTANT
    // code = round(K N c25 c75 c50^2 Delta / (ct^2 c50^2 Delta^2 + 4 G ct c25 c75 E (c50 - ct))),
    // E = c50 (c25 + c75) - 2 c25 c75, K = 8 pi FC_TARGET Tref / rho
    localparam real TREF_S   = 20.0e-9;     // 50 MHz reference
    localparam real PI       = 3.141592653589793;
    localparam real K_TRIM   = 8.0 * PI * FC_TARGET_HZ * TREF_S / RHO;
    localparam int  K_FRAC   = 8;           // fraction bits of K_FIX
    localparam int  K_W      = 15;          // K below 128
    localparam logic [K_W-1:0] K_FIX = K_W'($rtoi(K_TRIM * 256.0 + 0.5));

    // CURVATURE WEIGHT
    // G = G_NUM / 2^G_SHIFT = 5/8 of the quadratic-in-1/f slope correction: the ring's 1/f is nearer
    // a cubic over the middle half; 5/8 fits the five corner tables of that CI run best (the law in
    // the model's z-domain loop)
    localparam int  G_NUM    = 5;           // 3 bits at most
    localparam int  G_SHIFT  = 3;           // 2 at least

endpackage
