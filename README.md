# Todiv

Todiv is a divide-by-4 quadrature prescaler for the 2.4 GHz synthesizer of a
low-power radio SoC on SKY130 (sky130A). It divides the VCO's 2.3 to 2.6 GHz
differential output into quadrature CML outputs (I and Q) at a quarter of that
rate, from one 1.62 to 1.98 V supply over -40 to 85 C, and wakes from
power-down within 30 ns so that the synthesizer can be power cycled packet by
packet.

The core is a ring of four dynamic CML latches. Each latch is a clocked
differential pair with a single dominant pole and no cross-coupled pair. The
two latches of a pair share one mirrored tail, which a clock pair steers to
the latch that reads, so the read current is the tail current at every corner.
Each latch load is a base of 5 PMOS units plus a 1, 2 and 4 unit bank whose
enabled devices have their gates at ground. The band code therefore changes
the load's beta at full overdrive, and a supply step moves the free-running
frequency several times less than tuning a load gate would.

## 1. Block diagram

```
                 vdd                                            vdd
                  |                                              |
 vcop ---+   +-----------+  ckp  +----------------------+ ringi +-----------+
         +-->| todiv_    |------>| todiv_core           |------>| todiv_    |--> outip
 vcon ---+   | inbuf     |  ckn  |  latch 1 -> latch 2  |       | outbuf I  |--> outin
             | pair, MIM |------>|     ^          |     | ringq +-----------+
             +-----------+       |  latch 4 <- latch 3  |------>| todiv_    |--> outqp
                   ^  ^          |  (inverting link)    |       | outbuf Q  |--> outqn
                   |  | vck,vbin +----------------------+       +-----------+
 iref ---+   +-----------+   vbn      ^ vbn  ^ bk2..bk0              ^ vbn
 pd -----+-->| todiv_    |------------+------+-----------------------+
 band2:0 +-->| bias      |
             +-----------+
```

## 2. Pins

The top level (spice/todiv.spice) has the pins below.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vcop, vcon | input | VCO signal, AC coupled inside, 400 mV p-p differential nominal, common mode 0.6 to 1.2 V |
| iref | input | 50 uA reference current sunk into the IP |
| pd | input | power-down, active high, CMOS |
| band2, band1, band0 | input | band code, CMOS, static |
| outip, outin | output | I output, CML, each loaded by the next divider's input |
| outqp, outqn | output | Q output, lagging I by 90 degrees |
