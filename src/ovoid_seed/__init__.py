# ==============================================================================
# ovoid_seed : on-die identity macro for SKY130
# ==============================================================================
"""ovoid-seed: mismatch-decided bit cells and their read periphery."""

from ovoid_seed import pdk  # noqa: F401  activates the package's PDK first

__version__ = "0.1.0"
