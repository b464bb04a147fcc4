"""ngspice decks that characterise the blocks for the model, one run each."""

COMPARATORS = 15
TAPS = 15


def tap_level(tap):
    """Nominal voltage of tap j, 0.54 V plus 20 mV a tap."""
    return 0.54 + 0.02 * tap


def preamble(title, header, netlist):
    return f"""{title}
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
"""


def comparators(reference_pins, signal_pins=lambda k: ("vinp", "vinn")):
    """Fifteen comparators on the clock buffer, each q loaded by a register's input."""
    lines = ["xclk vdd 0 clk clkd clkc clkbuf"]
    for k in range(1, COMPARATORS + 1):
        refp, refn = reference_pins(k)
        signalp, signaln = signal_pins(k)
        lines.append(f"xcmp{k} vdd 0 clkd clkc {signalp} {signaln} {refp} {refn} q{k} comparator")
        lines.append(f"xload{k} qb{k} q{k} vdd 0 sg13g2_inv_1")
    return "\n".join(lines) + "\n"


INPUTS = """* input, 50 ohm a side with the bus wire
rinp inp_src vinp 50
rinn inn_src vinn 50
xwinp vinp 0 cparasitic c=140f
xwinn vinn 0 cparasitic c=140f
"""

TOGGLE = """* -300 mV and +300 mV on alternate periods, changing in the reset phase
vinp inp_src 0 pulse(0.55 0.85 0.85n 30p 30p 970p 2n)
vinn inn_src 0 pulse(0.85 0.55 0.85n 30p 30p 970p 2n)
"""

CLOCK = """vclk clk_src 0 pulse(0 {vdd} 0.2n 30p 30p 470p 1n)
rclk clk_src clk 50
"""


def filter_ac(header, netlist, out):
    """Small-signal impedance at each reference pin of refnet, comparators in reset."""
    deck = preamble("refnet pins in small signal, comparators in reset", header, netlist)
    deck += """* ladder ends from about 5 ohm, the buffer's closed-loop output impedance
vtop topsrc 0 0.86
vbot botsrc 0 0.54
xrtop topsrc top 0 rsil w=4u l=1.575u
xrbot botsrc bot 0 rsil w=4u l=1.575u
xnet vdd 0 top bot t8 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15
+ rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15
+ vinp vinn sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15
+ sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 refnet
vclk clk 0 0
vinp inp_src 0 0.70
vinn inn_src 0 0.70
"""
    deck += INPUTS
    deck += comparators(lambda k: (f"rp{k}", f"rn{k}"), lambda k: (f"sp{k}", f"sn{k}"))
    for k in range(1, COMPARATORS + 1):
        deck += f"xwrp{k} rp{k} 0 cparasitic c=20f\nxwrn{k} rn{k} 0 cparasitic c=20f\n"
        deck += f"xwsp{k} sp{k} 0 cparasitic c=20f\nxwsn{k} sn{k} 0 cparasitic c=20f\n"
    pins = [f"rp{k}" for k in range(1, 16)] + [f"rn{k}" for k in range(1, 16)]
    for pin in pins:
        deck += f"i{pin} 0 {pin} dc 0 ac 0\n"
    deck += """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""
    for pin in pins:
        k = int(pin[2:])
        tap = k if pin.startswith("rp") else 16 - k
        # tap 8 is a port of refnet, the others are its inner nets
        node = "t8" if tap == 8 else f"xnet.t{tap}"
        deck += f"""alter @i{pin}[acmag] = 1
ac dec 10 10meg 10g
let pin_re = real(v({pin}))
let pin_im = imag(v({pin}))
let tap_re = real(v({node}))
let tap_im = imag(v({node}))
wrdata {out}/ac_{pin}.txt pin_re pin_im tap_re tap_im
alter @i{pin}[acmag] = 0
"""
    deck += ".endc\n.end\n"
    return deck


def kick_currents(header, netlist, out, stop_ns=8):
    """Current drawn from each reference pin held at its tap's level, input toggling full scale."""
    deck = preamble("comparator kick currents with the reference pins held", header, netlist)
    deck += CLOCK + INPUTS + TOGGLE
    for k in range(1, COMPARATORS + 1):
        deck += f"vtp{k} tp{k} 0 {tap_level(k):.3f}\nvmp{k} tp{k} rp{k} 0\n"
        deck += f"vtn{k} tn{k} 0 {tap_level(16 - k):.3f}\nvmn{k} tn{k} rn{k} 0\n"
    deck += comparators(lambda k: (f"rp{k}", f"rn{k}"))
    meters = " ".join(f"i(vmp{k}) i(vmn{k})" for k in range(1, COMPARATORS + 1))
    deck += f""".option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clkd {" ".join(f"vmp{k}#branch vmn{k}#branch" for k in range(1, 16))}
tran 1p {stop_ns}n 0 2p
linearize
wrdata {out}/kick.txt clkd {meters}
.endc
.end
"""
    return deck


def converter_kick(header, netlist, quantizer, fixture, out, stop_ns=16):
    """Whole converter with the input toggling, reference pins saved, clock held then running."""
    pins = " ".join(f"v(xdut.rp{k}) v(xdut.rn{k})" for k in range(1, 16))
    deck = f"""whole converter kickback at the reference pins
.include {header}
.include {netlist}
.include {quantizer}
.include {fixture}
{TOGGLE}
.option method=gear reltol=1e-4 gminsteps=0
.save v(clkd) {pins}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
alter @vclk[pulse] = [ 0 0 0.2n 30p 30p 470p 1n ]
tran 5p 6n 0 50p
linearize
wrdata {out}/held.txt {pins}
alter @vclk[pulse] = [ 0 $&supply 0.2n 30p 30p 470p 1n ]
tran 2p {stop_ns}n
linearize
wrdata {out}/clocked.txt v(clkd) {pins}
.endc
.end
"""
    return deck


def input_noise(header, netlist, devices, out, tail_volts=0.22, gate_volts=0.70):
    """Input pair of one comparator at its integration-phase bias, for .noise."""
    deck = preamble("comparator input pair noise at the integration-phase bias", header, netlist)
    deck += f"""vtail tail 0 {tail_volts}
vinp inp 0 {gate_volts} ac 1
vinn inn 0 {gate_volts}
vrefp refp 0 {gate_volts}
vrefn refn 0 {gate_volts}
* noiseless loads, so that only the devices are counted
rla vdd da 2k noisy=0
rlb vdd db 2k noisy=0
"""
    gates = {"XMINP": ("da", "inp"), "XMREFN": ("da", "refn"), "XMREFP": ("db", "refp"), "XMINN": ("db", "inn")}
    for name, (drain, gate) in gates.items():
        w, l, fingers = devices[name]
        deck += f"{name.lower()} {drain} {gate} tail 0 sg13_lv_nmos w={w}u l={l}u ng={fingers} m=1\n"
    deck += f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(da,db) vinp dec 10 1meg 10g
setplot noise1
wrdata {out}/noise.txt inoise_spectrum
.endc
.end
"""
    return deck
