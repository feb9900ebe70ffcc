# Replica set the ring current instead of vctrl

The first replica was a self-biased inverter (input tied to output) between the scaled head and
foot. Its own trip-point current was smaller than the mirrored head current, so the head sat in
triode and the amplifier matched the foot to the inverter. vbn moved by only 50 mV over the whole
window and the ring tuned from 200 to 300 MHz. The replica now holds its two devices on (gates at
the rails), so the head and foot both act as current sources and the ring current follows the
reference current from vctrl.

The replica still holds both devices on. The amplifier has since moved to the heads, and the
converter sets the feet through a folded mirror (`../frontend/replicabias-converter-headroom.md`).
