"""Parts around the macro, as the benches in benches/offchip.spice draw them."""

PERIOD = 1 / 1.3e3          # vibration period
CVAR_MAX = 391.4e-12
CVAR_MIN = 100e-12
C_VC = 4e-12                # pad and macro on VC, the design's figure where none is measured
C_PAD = 1e-12               # each bond pad
L = 10e-6
R_L = 5.24                  # inductor ESR, Q of 30 at 2.5 MHz
R_BOND = 0.1                # each bond wire
R_CELL = 0.2
