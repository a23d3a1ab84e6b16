.. Written by nodal_slice.stress_report from the stress records of the stress_index runs that doc/studies/unshunted_rise.rst names; do not edit.

.. list-table:: tt 3.3 V 25 C
   :header-rows: 1

   * - copy
     - edge
     - windows
     - peak VCE (V)
     - IC at peak (mA)
     - peak IC (mA)
     - longest (ns)
     - least IB (mA)
     - IB reversed (ns)
   * - xfast_large
     - rising
     - 8
     - 3.36
     - -0.027
     - 2.78
     - 0.35
     - -0.127
     - 0.10
   * - xfast_ref
     - falling
     - 8
     - 2.80
     - 0.016
     - 0.02
     - 0.13
     - -0.021
     - 0.13
   * - xfast_ref
     - rising
     - 8
     - 3.39
     - -0.027
     - 1.60
     - 0.35
     - -0.080
     - 0.09
   * - xfast_small
     - falling
     - 8
     - 3.04
     - 0.018
     - 0.50
     - 0.31
     - -0.032
     - 0.31
   * - xfast_small
     - rising
     - 8
     - 3.76
     - -0.016
     - 0.11
     - 0.34
     - 0.015
     - 0.00
   * - xslow_large
     - rising
     - 8
     - 3.26
     - -0.013
     - 1.84
     - 0.35
     - -0.086
     - 0.13
   * - xslow_ref
     - falling
     - 8
     - 2.82
     - 0.016
     - 0.03
     - 0.16
     - -0.022
     - 0.16
   * - xslow_ref
     - rising
     - 8
     - 3.24
     - -0.013
     - 1.04
     - 0.35
     - -0.046
     - 0.11
   * - xslow_small
     - falling
     - 8
     - 3.04
     - 0.017
     - 0.59
     - 0.39
     - -0.033
     - 0.36
   * - xslow_small
     - rising
     - 8
     - 3.19
     - -0.013
     - 0.08
     - 0.35
     - 0.011
     - 0.00

.. list-table:: ss 3.0 V 125 C
   :header-rows: 1

   * - copy
     - edge
     - windows
     - peak VCE (V)
     - IC at peak (mA)
     - peak IC (mA)
     - longest (ns)
     - least IB (mA)
     - IB reversed (ns)
   * - xfast_large
     - falling
     - 8
     - 2.42
     - 0.010
     - 0.01
     - 0.19
     - -0.011
     - 0.20
   * - xfast_large
     - rising
     - 8
     - 3.05
     - -0.013
     - 1.74
     - 0.48
     - -0.089
     - 0.14
   * - xfast_ref
     - falling
     - 8
     - 2.65
     - 0.011
     - 0.10
     - 0.48
     - -0.016
     - 0.49
   * - xfast_ref
     - rising
     - 8
     - 3.09
     - -0.012
     - 0.96
     - 0.47
     - -0.054
     - 0.13
   * - xfast_small
     - falling
     - 8
     - 2.78
     - 0.011
     - 0.38
     - 0.52
     - -0.023
     - 0.53
   * - xfast_small
     - rising
     - 8
     - 3.46
     - -0.004
     - 0.07
     - 0.46
     - 0.009
     - 0.00
   * - xslow_large
     - falling
     - 8
     - 2.43
     - 0.009
     - 0.01
     - 0.20
     - -0.011
     - 0.21
   * - xslow_large
     - rising
     - 8
     - 2.99
     - -0.010
     - 1.36
     - 0.49
     - -0.068
     - 0.17
   * - xslow_ref
     - falling
     - 8
     - 2.65
     - 0.011
     - 0.11
     - 0.44
     - -0.016
     - 0.45
   * - xslow_ref
     - rising
     - 8
     - 2.98
     - -0.010
     - 0.74
     - 0.48
     - -0.035
     - 0.14
   * - xslow_small
     - falling
     - 8
     - 2.78
     - 0.011
     - 0.42
     - 0.57
     - -0.024
     - 0.55
   * - xslow_small
     - rising
     - 8
     - 2.93
     - -0.009
     - 0.06
     - 0.49
     - 0.012
     - 0.00

.. list-table:: tt 3.6 V -40 C
   :header-rows: 1

   * - copy
     - edge
     - windows
     - peak VCE (V)
     - IC at peak (mA)
     - peak IC (mA)
     - longest (ns)
     - least IB (mA)
     - IB reversed (ns)
   * - xfast_large
     - rising
     - 8
     - 3.66
     - -0.031
     - 3.69
     - 0.31
     - -0.181
     - 0.09
   * - xfast_ref
     - rising
     - 8
     - 3.70
     - -0.026
     - 2.15
     - 0.30
     - -0.120
     - 0.08
   * - xfast_small
     - falling
     - 8
     - 3.32
     - 0.025
     - 0.63
     - 0.26
     - -0.044
     - 0.27
   * - xfast_small
     - rising
     - 8
     - 4.04
     - -0.043
     - 0.15
     - 0.30
     - 0.020
     - 0.00
   * - xslow_large
     - rising
     - 8
     - 3.53
     - -0.014
     - 2.32
     - 0.30
     - -0.119
     - 0.12
   * - xslow_ref
     - falling
     - 8
     - 3.02
     - 0.020
     - 0.02
     - 0.08
     - -0.025
     - 0.08
   * - xslow_ref
     - rising
     - 8
     - 3.51
     - -0.011
     - 1.32
     - 0.30
     - -0.068
     - 0.10
   * - xslow_small
     - falling
     - 8
     - 3.32
     - 0.024
     - 0.80
     - 0.34
     - -0.044
     - 0.32
   * - xslow_small
     - rising
     - 8
     - 3.48
     - -0.016
     - 0.16
     - 0.30
     - 0.006
     - 0.00

.. list-table:: tt 3.6 V 125 C
   :header-rows: 1

   * - copy
     - edge
     - windows
     - peak VCE (V)
     - IC at peak (mA)
     - peak IC (mA)
     - longest (ns)
     - least IB (mA)
     - IB reversed (ns)
   * - xfast_large
     - falling
     - 8
     - 3.00
     - 0.012
     - 0.02
     - 0.26
     - -0.014
     - 0.27
   * - xfast_large
     - rising
     - 8
     - 3.67
     - -0.021
     - 4.07
     - 0.35
     - -0.510
     - 0.15
   * - xfast_ref
     - falling
     - 8
     - 3.20
     - 0.013
     - 0.21
     - 0.50
     - -0.031
     - 0.51
   * - xfast_ref
     - rising
     - 8
     - 3.71
     - -0.019
     - 2.25
     - 0.36
     - -0.345
     - 0.15
   * - xfast_small
     - falling
     - 8
     - 3.36
     - 0.013
     - 0.63
     - 0.54
     - -0.065
     - 0.55
   * - xfast_small
     - rising
     - 8
     - 4.14
     - -0.015
     - 0.17
     - 0.36
     - -0.026
     - 0.06
   * - xslow_large
     - falling
     - 8
     - 3.01
     - 0.012
     - 0.02
     - 0.27
     - -0.014
     - 0.27
   * - xslow_large
     - rising
     - 8
     - 3.56
     - -0.008
     - 2.63
     - 0.39
     - -0.348
     - 0.20
   * - xslow_ref
     - falling
     - 8
     - 3.20
     - 0.013
     - 0.24
     - 0.45
     - -0.033
     - 0.45
   * - xslow_ref
     - rising
     - 8
     - 3.54
     - -0.008
     - 1.37
     - 0.39
     - -0.198
     - 0.20
   * - xslow_small
     - falling
     - 8
     - 3.36
     - 0.013
     - 0.69
     - 0.63
     - -0.066
     - 0.62
   * - xslow_small
     - rising
     - 8
     - 3.48
     - -0.009
     - 0.14
     - 0.38
     - -0.012
     - 0.07

.. list-table:: ss 3.6 V -40 C
   :header-rows: 1

   * - copy
     - edge
     - windows
     - peak VCE (V)
     - IC at peak (mA)
     - peak IC (mA)
     - longest (ns)
     - least IB (mA)
     - IB reversed (ns)
   * - xfast_large
     - rising
     - 8
     - 3.66
     - -0.027
     - 3.03
     - 0.37
     - -0.145
     - 0.10
   * - xfast_ref
     - falling
     - 8
     - 3.01
     - 0.020
     - 0.02
     - 0.06
     - -0.024
     - 0.07
   * - xfast_ref
     - rising
     - 8
     - 3.70
     - -0.018
     - 1.71
     - 0.37
     - -0.091
     - 0.09
   * - xfast_small
     - falling
     - 8
     - 3.34
     - 0.022
     - 0.63
     - 0.31
     - -0.049
     - 0.31
   * - xfast_small
     - rising
     - 8
     - 4.04
     - -0.027
     - 0.12
     - 0.36
     - 0.019
     - 0.00
   * - xslow_large
     - rising
     - 8
     - 3.55
     - -0.016
     - 2.08
     - 0.37
     - -0.103
     - 0.13
   * - xslow_ref
     - falling
     - 8
     - 3.06
     - 0.020
     - 0.03
     - 0.10
     - -0.028
     - 0.11
   * - xslow_ref
     - rising
     - 8
     - 3.53
     - -0.016
     - 1.13
     - 0.37
     - -0.055
     - 0.11
   * - xslow_small
     - falling
     - 8
     - 3.34
     - 0.022
     - 0.75
     - 0.37
     - -0.044
     - 0.35
   * - xslow_small
     - rising
     - 8
     - 3.49
     - -0.016
     - 0.09
     - 0.38
     - 0.012
     - 0.00

.. list-table:: ss 3.6 V 125 C
   :header-rows: 1

   * - copy
     - edge
     - windows
     - peak VCE (V)
     - IC at peak (mA)
     - peak IC (mA)
     - longest (ns)
     - least IB (mA)
     - IB reversed (ns)
   * - xfast_large
     - falling
     - 8
     - 3.00
     - 0.012
     - 0.03
     - 0.30
     - -0.015
     - 0.30
   * - xfast_large
     - rising
     - 8
     - 3.66
     - -0.020
     - 3.41
     - 0.43
     - -0.424
     - 0.17
   * - xfast_ref
     - falling
     - 8
     - 3.21
     - 0.013
     - 0.24
     - 0.55
     - -0.032
     - 0.56
   * - xfast_ref
     - rising
     - 8
     - 3.71
     - -0.019
     - 1.82
     - 0.44
     - -0.275
     - 0.16
   * - xfast_small
     - falling
     - 8
     - 3.36
     - 0.014
     - 0.61
     - 0.60
     - -0.060
     - 0.60
   * - xfast_small
     - rising
     - 8
     - 4.13
     - -0.006
     - 0.14
     - 0.44
     - -0.015
     - 0.06
   * - xslow_large
     - falling
     - 8
     - 3.00
     - 0.012
     - 0.02
     - 0.29
     - -0.015
     - 0.30
   * - xslow_large
     - rising
     - 8
     - 3.57
     - -0.009
     - 2.40
     - 0.43
     - -0.309
     - 0.21
   * - xslow_ref
     - falling
     - 8
     - 3.21
     - 0.013
     - 0.25
     - 0.50
     - -0.033
     - 0.51
   * - xslow_ref
     - rising
     - 8
     - 3.55
     - -0.009
     - 1.19
     - 0.44
     - -0.170
     - 0.20
   * - xslow_small
     - falling
     - 8
     - 3.36
     - 0.014
     - 0.67
     - 0.67
     - -0.061
     - 0.66
   * - xslow_small
     - rising
     - 8
     - 3.48
     - -0.010
     - 0.10
     - 0.43
     - -0.004
     - 0.04

.. list-table:: ff 3.6 V -40 C
   :header-rows: 1

   * - copy
     - edge
     - windows
     - peak VCE (V)
     - IC at peak (mA)
     - peak IC (mA)
     - longest (ns)
     - least IB (mA)
     - IB reversed (ns)
   * - xfast_large
     - rising
     - 8
     - 3.67
     - -0.039
     - 4.33
     - 0.26
     - -0.220
     - 0.08
   * - xfast_ref
     - rising
     - 8
     - 3.70
     - -0.039
     - 2.60
     - 0.26
     - -0.148
     - 0.07
   * - xfast_small
     - falling
     - 8
     - 3.31
     - 0.022
     - 0.62
     - 0.23
     - -0.044
     - 0.24
   * - xfast_small
     - rising
     - 8
     - 4.04
     - -0.047
     - 0.18
     - 0.25
     - 0.018
     - 0.00
   * - xslow_large
     - rising
     - 8
     - 3.52
     - -0.010
     - 2.57
     - 0.27
     - -0.136
     - 0.12
   * - xslow_ref
     - falling
     - 8
     - 2.96
     - 0.019
     - 0.02
     - 0.04
     - -0.022
     - 0.05
   * - xslow_ref
     - rising
     - 8
     - 3.50
     - -0.012
     - 1.54
     - 0.27
     - -0.081
     - 0.10
   * - xslow_small
     - falling
     - 8
     - 3.32
     - 0.021
     - 0.85
     - 0.32
     - -0.045
     - 0.31
   * - xslow_small
     - rising
     - 8
     - 3.48
     - -0.011
     - 0.22
     - 0.27
     - 0.003
     - 0.00

.. list-table:: ff 3.6 V 125 C
   :header-rows: 1

   * - copy
     - edge
     - windows
     - peak VCE (V)
     - IC at peak (mA)
     - peak IC (mA)
     - longest (ns)
     - least IB (mA)
     - IB reversed (ns)
   * - xfast_large
     - falling
     - 8
     - 3.02
     - 0.011
     - 0.02
     - 0.24
     - -0.013
     - 0.24
   * - xfast_large
     - rising
     - 8
     - 3.67
     - -0.027
     - 4.69
     - 0.31
     - -0.606
     - 0.13
   * - xfast_ref
     - falling
     - 8
     - 3.21
     - 0.012
     - 0.18
     - 0.45
     - -0.029
     - 0.46
   * - xfast_ref
     - rising
     - 8
     - 3.71
     - -0.028
     - 2.69
     - 0.31
     - -0.420
     - 0.13
   * - xfast_small
     - falling
     - 8
     - 3.36
     - 0.013
     - 0.66
     - 0.49
     - -0.068
     - 0.49
   * - xfast_small
     - rising
     - 8
     - 4.14
     - -0.021
     - 0.21
     - 0.32
     - -0.035
     - 0.06
   * - xslow_large
     - falling
     - 8
     - 3.02
     - 0.011
     - 0.02
     - 0.24
     - -0.013
     - 0.24
   * - xslow_large
     - rising
     - 8
     - 3.55
     - -0.007
     - 2.85
     - 0.36
     - -0.388
     - 0.20
   * - xslow_ref
     - falling
     - 8
     - 3.21
     - 0.012
     - 0.22
     - 0.41
     - -0.032
     - 0.42
   * - xslow_ref
     - rising
     - 8
     - 3.53
     - -0.007
     - 1.54
     - 0.36
     - -0.225
     - 0.19
   * - xslow_small
     - falling
     - 8
     - 3.36
     - 0.013
     - 0.72
     - 0.60
     - -0.072
     - 0.60
   * - xslow_small
     - rising
     - 8
     - 3.47
     - -0.009
     - 0.18
     - 0.35
     - -0.019
     - 0.08
