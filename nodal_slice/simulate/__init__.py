# ngspice deck builder and runners
