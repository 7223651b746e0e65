* quadrature: quad drive network, lumped model at 4 GHz
.subckt quadrature cp cn ep en bp bn cint=34u ldc=8.2n lsec=12n kc=0.8 qind=10 fcal=4g rdc=0.5

* integrating tail element
* The pair's collector current is forced through cint (1.7 pF), so the voltage across it
* is the integral of that current, and its zero crossings sit a quarter period after the
* current's whatever the absolute capacitance. ldc resonates with cint near f0/3 and
* pulls the phase by under a degree.
xcip cp ep cap_cmim w={cint} l={cint}
xcin cn en cap_cmim w={cint} l={cint}

* dc path, Q 10 loss at f0 in parallel, winding dc resistance in series
* The chain reads the pair's current from the drop across rdc.
ldp cp wp {ldc}
rdcp wp ep {rdc}
rldp cp ep {qind*6.2832*fcal*ldc}
ldn cn wn {ldc}
rdcn wn en {rdc}
rldn cn en {qind*6.2832*fcal*ldc}

* steering windings
* The secondaries copy the voltage across cint to the quad's bases. Tapping the collector
* instead adds the quad's own emitter swing, which is in phase with the current and
* pulls the crossings most of the way back to the current's.
* lsec steps the steering up about 1.2 times, so the quad still switches fully at
* slow_hot, where the pair's current and the devices' speed are lowest.
* The port list has no ground, so the secondaries return to node 0.
lsp sp 0 {lsec}
rlsp sp 0 {qind*6.2832*fcal*lsec}
lsn sn 0 {lsec}
rlsn sn 0 {qind*6.2832*fcal*lsec}
kp ldp lsp {kc}
kn ldn lsn {kc}

* steering delay
* The steering-pair current has sharp edges, so the bases switched about 13 degrees
* early. A series poly resistor into the quad's base load puts them back.
xrstp sp bp 0 rppd w=4u l=1.3u
xrstn sn bn 0 rppd w=4u l=1.3u
.ends quadrature
