# Replica bias loop oscillated at about 100 MHz

The first replica half-cell had its head and foot both in saturation at rmid, so rmid was a
second high-impedance node beside the amplifier output vbn. The loop gain was in the thousands
with two low poles, and the bias rang at about 100 MHz with rmid swinging from 0.2 V to 1.3 V,
which modulated the ring period by a few percent. Two res_high_po resistors (about 12 kohm to each
rail) now hold rmid near mid-supply through about 6 kohm, so vbn is the one dominant pole. They
carry no net current once rmid sits at vref.

Since then the amplifier drives the ring heads, so its dominant pole sits at vbp, and the pair is
about 24 kohm to each rail, 12 kohm seen from rmid (notes `replicabias-converter-headroom.md` and
`replicabias-vctrl-pole.md`).
