"""The 3-to-8 scroll decoder of the PWL series: static CMOS gates of nfet_01v8/pfet_01v8.

The outputs are those of PVT-Robust CMOS Programmable Chaotic Oscillator (Electronics 2018),
Section 4, Table 7 ("Decoder 3-to-7-bit control"), with the output functions the same section gives
for its Figure 12 (O4 written there as AC + AB). A is the most significant bit; code = 4A + 2B + C
selects code + 1 scrolls:

    O0 = A + B + C   O1 = A + B   O2 = A + BC   O3 = A   O4 = A(B + C)   O5 = AB   O6 = ABC

so O_k is high when code >= k + 1. Cell k of the PWL series is enabled by EN_k = O_k and not O6
(k = 0..5; ENB_k, its complement, drives the cell's pMOS switches): codes 001..110 enable the first code cells (2..7 scrolls). Codes 000 and 111 are
outside Table 7's scroll codes and switch the PWL series off (every EN_k low, IOUT = 0): 000
because no O_k is high, 111 because O6 vetoes every enable (the series has n - 1 = 6 cells at
most, so an eighth scroll code has no meaning).

Gates: each EN_k is NOR2(not O_k, O6), with not O_k from one complex gate (NOR3, NOR2, AOI21,
INV, OAI21, NAND2), O6 = NOR3(AN, BN, CN) with AN BN CN the inverted code bits, and ENB_k =
INV(EN_k). Pins: VDD VSS A B C EN0..EN5 ENB0..ENB5.
Sizes in um (the kit's scale); every gate's transistors are W_N/W_P by L_MIN, series stacks
included (the decoder switches only when the code changes; its DC levels are what matter).
"""
import hdl21 as h

from .ota import mos

W_N, W_P, L_MIN = 0.65, 1.3, 0.15
CELLS = 6  # enables EN0..EN5: the PWL series has at most six cells
# not O_k as a pull-down network: ("s", ...) series, ("p", ...) parallel, a name = one nMOS gate
NOT_O = (
    ("p", "A", "B", "C"),           # not O0 = NOR3(A, B, C)
    ("p", "A", "B"),                # not O1 = NOR2(A, B)
    ("p", "A", ("s", "B", "C")),    # not O2 = AOI21: not (A + BC)
    "A",                            # not O3 = INV(A)
    ("s", "A", ("p", "B", "C")),    # not O4 = OAI21: not (A (B + C))
    ("s", "A", "B"),                # not O5 = NAND2(A, B)
)
PINS = ("VDD", "VSS", "A", "B", "C") + tuple(f"EN{k}" for k in range(CELLS)) + tuple(f"ENB{k}" for k in range(CELLS))


def table7(code: int) -> dict:
    """Table 7's outputs O0..O6 and the enables EN0..EN5 for `code` (0..7), as 0/1."""
    a, b, c = (code >> 2) & 1, (code >> 1) & 1, code & 1
    o = [a | b | c, a | b, a | (b & c), a, a & (b | c), a & b, a & b & c]
    out = {f"O{k}": v for k, v in enumerate(o)}
    out.update({f"EN{k}": o[k] & (1 - o[6]) for k in range(CELLS)})
    return out


def _network(mod, net, top, bottom, kind, gates, tag):
    """Instantiate the switch network `net` between signals `top` and `bottom` in `mod`:
    nMOS as written (kind 'n'), or pMOS with series and parallel swapped (kind 'p')."""
    if isinstance(net, str):
        body = mod.VSS if kind == "n" else mod.VDD
        dev = mos(kind, W_N if kind == "n" else W_P, L_MIN, 1, 1)
        mod.add(dev(d=top, g=gates[net], s=bottom, b=body), name=f"m{kind}_{tag}")
        return
    op, *parts = net
    series = (op == "s") == (kind == "n")
    if not series:
        for i, p in enumerate(parts):
            _network(mod, p, top, bottom, kind, gates, f"{tag}{i}")
        return
    nodes = [top] + [mod.add(h.Signal(), name=f"n{kind}_{tag}{i}") for i in range(len(parts) - 1)] + [bottom]
    for i, p in enumerate(parts):
        _network(mod, p, nodes[i], nodes[i + 1], kind, gates, f"{tag}{i}")


def gate(mod, net, out, gates, tag):
    """A static CMOS gate in `mod`: out = not(net), pull-down `net`, its dual as pull-up."""
    _network(mod, net, out, mod.VSS, "n", gates, tag)
    _network(mod, net, mod.VDD, out, "p", gates, tag)


def decoder() -> h.Module:
    """Hdl21 module `belay_pwl_decoder` (pins: PINS)."""
    m = h.Module(name="belay_pwl_decoder")
    for p in PINS:
        m.add(h.Port(), name=p)
    sig = lambda n: m.add(h.Signal(), name=n)
    g = {"A": m.A, "B": m.B, "C": m.C}
    for x in "ABC":  # complements of the code bits
        g[f"{x}N"] = sig(f"{x.lower()}n")
        gate(m, x, g[f"{x}N"], g, f"inv{x}")
    o6 = sig("o6")
    gate(m, ("p", "AN", "BN", "CN"), o6, g, "o6")  # O6 = ABC = NOR3(AN, BN, CN)
    g["O6"] = o6
    for k, net in enumerate(NOT_O):
        ok_n = sig(f"o{k}n")
        gate(m, net, ok_n, g, f"o{k}")
        g[f"O{k}N"] = ok_n
        gate(m, ("p", f"O{k}N", "O6"), getattr(m, f"EN{k}"), g, f"en{k}")  # EN_k = NOR2(not O_k, O6)
        g[f"EN{k}"] = getattr(m, f"EN{k}")
        gate(m, f"EN{k}", getattr(m, f"ENB{k}"), g, f"enb{k}")  # ENB_k = INV(EN_k)
    return m
