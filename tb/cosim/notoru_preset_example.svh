// FCW 23 + 93/128 (5.93 GHz), from the behavioural loop at the typical first-cut model.
// Values are in natural units and are rounded into the logic's fixed point.

localparam real FCW               = 23.0 + 93.0 / 128.0;  // resolution 1/128
localparam int  PRESET_COARSE     = 12;
localparam int  PRESET_MEDIUM     = 57;
localparam int  PRESET_FINE       = 61;
localparam real PRESET_INTEGRATOR = 61.0;                  // fine LSBs, resolution 1/256
localparam real PRESET_TV         = 21.0;                  // T_V in taps, resolution 1/16
localparam real PRESET_FINE_GAIN  = 560.0;                 // F_ref / K_F, resolution 1/16
localparam real PRESET_PHASE      = 0.3;                   // UI, resolution 1/128, signed
