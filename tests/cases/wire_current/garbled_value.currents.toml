# Currents file of the pair cell with a mean written as a string
[run]
rate_hz = 1e8
runs = 2
netlist = "schematic"

[mean_ma]
"XMN1.B" = 0.001000
"XMN1.D" = 0.3000
"XMN1.G" = 0.01000
"XMN1.S" = 0.3000
"XQ1.B" = 0.002000
"XQ1.C" = "0.1000"
"XQ1.E" = 0.1000
"XQ1.S" = 2.000e-05
"port.A" = 0.05000
"port.IOVDD" = 0.4000
"port.IOVSS" = 0.4000
"port.Y" = 0.4000

[peak_ma]
"XMN1.B" = 0.1000
"XMN1.D" = 9.000
"XMN1.G" = 2.000
"XMN1.S" = 9.000
"XQ1.B" = 0.2000
"XQ1.C" = 4.000
"XQ1.E" = 4.000
"XQ1.S" = 0.01000
"port.A" = 8.000
"port.IOVDD" = 12.00
"port.IOVSS" = 12.00
"port.Y" = 12.00

[mean_from]
"XMN1.B" = "tt 3.3 V 25 C 1.008 pF 0.02 ns"
"XMN1.D" = "tt 3.3 V 25 C 1.008 pF 0.02 ns"
"XMN1.G" = "tt 3.3 V 25 C 1.008 pF 0.02 ns"
"XMN1.S" = "tt 3.3 V 25 C 1.008 pF 0.02 ns"
"XQ1.B" = "tt 3.3 V 25 C 1.008 pF 0.02 ns"
"XQ1.C" = "tt 3.3 V 25 C 1.008 pF 0.02 ns"
"XQ1.E" = "tt 3.3 V 25 C 1.008 pF 0.02 ns"
"XQ1.S" = "tt 3.3 V 25 C 0.01 pF 0.02 ns"
"port.A" = "tt 3.3 V 25 C 1.008 pF 0.02 ns"
"port.IOVDD" = "tt 3.3 V 25 C 1.008 pF 0.02 ns"
"port.IOVSS" = "tt 3.3 V 25 C 1.008 pF 0.02 ns"
"port.Y" = "tt 3.3 V 25 C 1.008 pF 0.02 ns"

[peak_from]
"XMN1.B" = "tt 3.3 V 25 C 1.008 pF 0.02 ns"
"XMN1.D" = "tt 3.3 V 25 C 1.008 pF 0.02 ns"
"XMN1.G" = "tt 3.3 V 25 C 1.008 pF 0.02 ns"
"XMN1.S" = "tt 3.3 V 25 C 1.008 pF 0.02 ns"
"XQ1.B" = "tt 3.3 V 25 C 1.008 pF 0.02 ns"
"XQ1.C" = "tt 3.3 V 25 C 1.008 pF 0.02 ns"
"XQ1.E" = "tt 3.3 V 25 C 1.008 pF 0.02 ns"
"XQ1.S" = "tt 3.3 V 25 C 1.008 pF 0.02 ns"
"port.A" = "tt 3.3 V 25 C 1.008 pF 0.02 ns"
"port.IOVDD" = "tt 3.3 V 25 C 1.008 pF 0.02 ns"
"port.IOVSS" = "tt 3.3 V 25 C 1.008 pF 0.02 ns"
"port.Y" = "tt 3.3 V 25 C 1.008 pF 0.02 ns"
