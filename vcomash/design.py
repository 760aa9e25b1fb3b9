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
S = 0.8                       # Cdac / (Cdac + C1)
P = 0.8                       # C2 / (C1 + C2), the NTF zero
ALPHA = 0.987                 # Cdac / (Cdac + Cp_top): one-unit step of the ntf bench, schematic at tt

# VCO QUANTIZER
LEVELS_PER_CYCLE = 10
STATES = 40                   # 10 levels x 4 counts
K_NOM = 500.0                 # levels per volt of differential Vint
G_NOM = K_NOM * (1 - P) * S   # levels per volt of residue


def sar_volts(code):
    """Differential input that SAR code 0..31 stands for."""
    return LSB * (code - (2 ** BITS - 1) / 2)
