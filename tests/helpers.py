from unacyc import kit, sim


def gate_resistance(folder, corner, width, voltage, half=2e-3):
    """Resistance of a transmission gate of minimum length, from op runs at +half and -half around voltage."""
    size = f"w={width * 1e6:.4g}u l=0.13u ng={kit.fingers(width, finger=kit.SWITCH_FINGER)}"
    lines = sim.header("* transmission gate resistance", corner)
    lines += [f"vc c 0 dc {voltage:g}", f"vdn dn c dc {half:g}", f"vsn c sn dc {half:g}",
              "vg g 0 dc {vdd}", "vb b 0 dc {vdd}",
              f"xn dn g sn 0 {kit.NMOS} {size}", f"xp dn 0 sn b {kit.PMOS} {size}"]
    lines += sim.control(["op", "let forward = i(vdn)", "print forward",
                          f"alter vdn dc = {-half:g}", f"alter vsn dc = {-half:g}",
                          "op", "let backward = i(vdn)", "print backward"])
    values = sim.run(sim.prepare(folder, lines), ["forward", "backward"])
    return 4 * half / abs(values["forward"] - values["backward"])


def boosted_resistance(folder, corner, width, voltage, boost, half=2e-3):
    """Resistance of a minimum-length NMOS whose gate sits boost above its channel, from op runs at +half and -half."""
    size = f"w={width * 1e6:.4g}u l=0.13u ng={kit.fingers(width, finger=kit.SWITCH_FINGER)}"
    lines = sim.header("* bootstrapped switch resistance", corner)
    lines += [f"vc c 0 dc {voltage:g}", f"vdn dn c dc {half:g}", f"vsn c sn dc {half:g}",
              f"vg g c dc {boost:g}", f"xn dn g sn 0 {kit.NMOS} {size}"]
    lines += sim.control(["op", "let forward = i(vdn)", "print forward",
                          f"alter vdn dc = {-half:g}", f"alter vsn dc = {-half:g}",
                          "op", "let backward = i(vdn)", "print backward"])
    values = sim.run(sim.prepare(folder, lines), ["forward", "backward"])
    return 4 * half / abs(values["forward"] - values["backward"])
