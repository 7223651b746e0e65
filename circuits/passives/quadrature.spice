* quadrature: quad drive network, lumped model at 4 GHz
.subckt quadrature cp cn ep en bp bn cint=34u ldc=8.2n lsec=7.4n kc=0.8 qind=10 fcal=4g

* integrating tail element
* The pair's collector current is forced through cint (1.7 pF), so the voltage across it
* is the integral of that current, and its zero crossings sit a quarter period after the
* current's whatever the absolute capacitance. ldc resonates with cint near f0/3 and
* pulls the phase by under a degree.
xcip cp ep cap_cmim w={cint} l={cint}
xcin cn en cap_cmim w={cint} l={cint}

* dc path, Q 10 loss at f0 in parallel
ldp cp ep {ldc}
rldp cp ep {qind*6.2832*fcal*ldc}
ldn cn en {ldc}
rldn cn en {qind*6.2832*fcal*ldc}

* steering windings
* The secondaries copy the voltage across cint to the quad's bases. Tapping the collector
* instead adds the quad's own emitter swing, which is in phase with the current and
* pulls the crossings most of the way back to the current's.
* lsec resonates with the quad's base load just under 3f0 and is trimmed so that the crossings
* land within a degree at typical. That trim moves with the base load, so fast_cold
* (more current, less capacitance) ends about 3.5 degrees off.
* The port list has no ground, so the secondaries return to node 0.
lsp bp 0 {lsec}
rlsp bp 0 {qind*6.2832*fcal*lsec}
lsn bn 0 {lsec}
rlsn bn 0 {qind*6.2832*fcal*lsec}
kp ldp lsp {kc}
kn ldn lsn {kc}
.ends quadrature
