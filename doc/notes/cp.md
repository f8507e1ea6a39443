# Charge pump design notes

Each side is a bank of unit current sources (3 always on, 1, 2 and 4 by c0 c1 c2) enabled by switches at their
sources, a cascode that is always on, and a switch pair at the cascode drain that steers the current to vctrl or to a
dump node. A unity-gain follower holds the dump at vctrl. A replica of one unit each way, with its drain at vrep, is
compared with vctrl by a low-gain amplifier that sets the up-side gate vbp through a diode, so the up current follows
the down current. `preset` turns every source off at its enable switch and closes a transmission gate from vctrl to
vmid.

## Failures met

| failure | cause | fix |
|---|---|---|
| Up current fell 7% at vctrl 1.3 V | the replica amplifier's PMOS pair and tail ran out of headroom above about 1.0 V | lvt tail at a low Vsd and wide input devices in weak inversion |
| Up current still fell 4% at 1.3 V | PMOS units at Vov 0.2 V and 0.11 V across the steering switch left no room for the cascode | PMOS units W 8 (Vov 0.14 V), switches W 4, cascodes W 24 |
| Floating internal node in the source groups | the PMOS group subcircuit used vss without a port | vss added to its ports |
| 61 ps static offset at typical | the switches sat at the cascode sources, so an idle cascode's source node floated 0.25 to 0.3 V from its on value. With 50 to 80 fF there, most of a 270 ps pulse went into recharging it and the tail settled over many cycles | cascodes always on, switches at their drains; the offset fell to 2 ps (dev bench pump at typical, schematic) |
| Dump node runs to a rail in a DC test with one side on | the follower sinks or sources only 10 uA, against the 50 uA of the side that is off | harmless for the static current figures; in lock both sides switch together and the dump carries no net current |

## Open

- The replica loop was designed for a dominant pole at vrep (3 pF) against the vbp line near 6 MHz. No step or loop
  gain run has checked its margin yet.
- vrep sits 30 to 120 mV below vctrl because the amplifier's gain is low, and the up current stays 1.1% below the
  down current in the middle of the window (49.8 against 50.4 uA at code 7, dev bench pump at typical, schematic).
- Through the transmission gate the preset settles with the time constant of vmid's source resistance plus R1 and
  C1, about 1.4 us with 20 kOhm behind vmid. It came within 10 mV in 6.3 us at typical and 7.5 us at the slow corner
  (dev bench pump, schematic).
