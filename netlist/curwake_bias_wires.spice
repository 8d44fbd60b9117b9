* bias lines to the integrators and dacs
CWVBN vbn vss 5f
CWVCN vcn vss 5f
CWVBP vbp vss 5f
CWVCP vcp vss 5f
CWREF iref vss 2f
