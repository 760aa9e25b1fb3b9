"""Design constants of the converter, shared by the benches' post-processing and the model."""

# CONVERSION
F_CLK = 80e6                  # logic clock, Hz
CYCLES = 16                   # clock cycles a conversion
F_S = F_CLK / CYCLES          # 5 MS/s
T_WINDOW = 6 / F_CLK          # VCO window, cycles 10-15 (75 ns)

# SAR AND DAC
VREF = 1.2
FULL_SCALE = 1.2              # differential peak, V
BITS = 5
UNITS = 32                    # DAC units a side, termination unit included
LSB = 2 * VREF / UNITS        # 75 mV differential a unit

# PASSIVE INTEGRATOR
# Each from a run on the extracted array at tt, 2026-12-20:
# S   Cdac / (Cdac + C1) with C1's wiring: matrix bench of signoff/cap_array.toml, 0.7866 and 0.7860 a side
# P   C2 / (C1 + C2), the NTF zero: ntf bench, mean of its 8 mismatch samples (0.7997-0.8012)
# ALPHA  Cdac / (Cdac + Cp_top): the ntf bench's one-unit DAC step, mean of the same 8 samples (0.9817-0.9835)
S = 0.786
P = 0.8003
ALPHA = 0.983

# VCO QUANTIZER
LEVELS_PER_CYCLE = 10
STATES = 40                   # 10 levels x 4 counts
K_NOM = 500.0                 # levels per volt of differential Vint
G_NOM = K_NOM * (1 - P) * S   # levels per volt of residue


def sar_volts(code):
    """Differential input that SAR code 0..31 stands for."""
    return LSB * (code - (2 ** BITS - 1) / 2)
