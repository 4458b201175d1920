"""PYRAC, a 4-bit flash ADC macro on IHP SG13G2: the Python side.

Submodules (imported by name, not from here):

- ``pyrac.measure``: ngspice raw-file reader, trip points, endpoint DNL/INL,
  coherent SNDR, tap kickback and worst-corner picking, as defined in
  PYRAC architecture, "Measurement definitions".
"""
