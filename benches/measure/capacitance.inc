* Capacitance at vc1 from an ac analysis, the source vc1 driving the node with ac 1
let c_vc1 = -imag(i(vc1)) / (2 * pi * real(frequency))
