"""VIGLO clock generator: bench helpers, measurements and the phase-domain model."""
