# Jolmir array layout

import klayout.db as db

from pcells import Canvas, core_column, gate_strap, new_cell, strip, substrate_ring, write, x_column

# Grid of the array (um)
FINGER_PITCH = 3.6
FINGER_W = 5.0
FINGER_L = 2.0
CORE_ORDER = ["D", "1", "2", "3", "4", "1", "2", "3", "4", "M", "4", "3", "2", "1", "4", "3", "2", "1", "D"]
TRACK_W = 0.6
TRACK_PITCH = 1.1
RING_W = 1.0
RING_GAP = 1.0
SLICE_PITCH = 30.0
SLICE_ORDER = ["1", "2", "M", "3", "4"]
CASCODE_Y = -20.0
STAGE_Y = 34.0
DECAP_Y = 99.0
DECAP_PITCH = 48.0
DECAP_SIDE = 45.0
CC_SIDE = 26.0
RF_LENGTH = 20.0
EDGE_Y = CASCODE_Y - 3.0

# Ground strap of the stages, which returns the whole core's current to the VSS pin
VSS_STRAP_Y = -0.5
VSS_STRAP_W = 3.0

# Columns inside a slice
COL_X = 27.0
COL_OUT = 28.4
COL_G = 24.0
COL_Y = 17.5
COL_VSS = 29.5


def draw_core(canvas):
    width = (len(CORE_ORDER) - 1) * FINGER_PITCH + 2.68
    sinks = ["1", "2", "M", "3", "4"]
    ring_bottom = 0.0
    lower_tracks = [ring_bottom + RING_W + 0.9 + k * TRACK_PITCH for k in range(len(sinks))]
    row_b = lower_tracks[-1] + 0.9
    vgn = row_b + FINGER_W + 1.3
    im = vgn + TRACK_PITCH
    row_a = im + 1.3
    upper_tracks = [row_a + FINGER_W + 0.9 + k * TRACK_PITCH for k in range(len(sinks))]
    ring_top = upper_tracks[-1] + 0.9 + RING_W

    # Mirror the track order so that both rows see the same distances
    tracks = {name: (upper_tracks[k], lower_tracks[-1 - k]) for k, name in enumerate(sinks)}

    for column, name in enumerate(CORE_ORDER):
        x = column * FINGER_PITCH
        source = x + 0.15
        drain = x + 2.53
        gate = x + 1.34
        core_column(canvas, "nmos", x, row_a, row_b, FINGER_W, FINGER_L)

        # Tie the sources to the ring
        canvas.vline("Metal1", source, row_a + 1.0, ring_top - 0.5, 0.16)
        canvas.vline("Metal1", source, ring_bottom + 0.5, row_b + 4.0, 0.16)

        if name == "D":
            # Short gate, source and drain of a dummy in the middle
            canvas.box("Metal1", x + 0.07, row_b + FINGER_W, x + 2.61, row_a)
            continue

        # Take the drains out to their own tracks
        upper, lower = tracks[name]
        canvas.vline("Metal1", drain, row_a + FINGER_W, upper + 0.3, 0.4)
        canvas.vline("Metal1", drain, lower - 0.3, row_b, 0.4)
        for y in (upper, lower):
            canvas.box("Via1", drain - 0.095, y - 0.095, drain + 0.095, y + 0.095)

        # Land the gate on the VGN strap, or the master's on the IM strap
        strap = im if name == "M" else vgn
        for dx in (-0.4, 0.4):
            canvas.box("Via1", gate + dx - 0.095, strap - 0.095, gate + dx + 0.095, strap + 0.095)

    # Substrate ring
    left = -RING_GAP - RING_W
    right = width + RING_GAP + RING_W
    substrate_ring(canvas, left, right, ring_bottom, ring_top, RING_W)

    return {"width": width, "ring_top": ring_top, "ring_bottom": ring_bottom, "left": left, "right": right,
            "vgn": vgn, "im": im, "x_tracks": tracks}


def draw_stage(layout):
    # One regulating stage, placed once for the master and once for each sink
    cell = layout.create_cell("jolmir_stage")
    canvas = Canvas(layout, cell)

    # Full-width straps
    vss_strap, pb_strap, enb_strap, vdd_strap = 0.5, 19.6, 18.4, 34.5
    canvas.hline("Metal2", 0, SLICE_PITCH, VSS_STRAP_Y, VSS_STRAP_W)
    canvas.hline("Metal2", 0, SLICE_PITCH, enb_strap, 0.6)
    canvas.hline("Metal2", 0, SLICE_PITCH, pb_strap, 0.6)
    canvas.hline("Metal2", 0, SLICE_PITCH, vdd_strap, 1.0)

    # Ground rail on Metal1 along the left side
    canvas.vline("Metal1", 0.5, 0.2, 36.2, 0.4)
    canvas.via(0.5, vss_strap, "Metal1", "Metal2")

    # Level shifter MLS in its own well, gate X, source and well Y, drain VSS
    mls_x, mls_y, mls_l = 1.5, 3.0, 1.0
    canvas.device("pmos", {"w": "40u", "l": "1u", "ng": 8}, mls_x, mls_y)
    canvas.device("ntap1", {"w": "1u", "l": "1u"}, 13.6, 5.0)
    canvas.box("NWell", mls_x - 0.31, mls_y - 0.31, 14.84, mls_y + 5.31)
    canvas.box("Metal1", mls_x + strip(mls_l, 8) - 0.08, 5.3, 13.7, 5.7)
    y_stub = 1.8
    canvas.hline("Metal2", mls_x, COL_Y + 0.3, y_stub, 0.6)
    for k in range(9):
        cx = mls_x + strip(mls_l, k)
        target = y_stub if k % 2 == 0 else vss_strap
        canvas.vline("Metal1", cx, target - 0.3, mls_y + 0.5, 0.16)
        canvas.via(cx, target, "Metal1", "Metal2", pad=0.4)
    gate_strap(canvas, mls_x, mls_y + 5.0, mls_l, 8, 1, 8.85)
    canvas.hline("Metal1", mls_x + 0.4, COL_X + 0.25, 8.85, 0.4)
    canvas.via(COL_X, 8.85, "Metal1", "Metal3")
    canvas.vline("Metal3", COL_X, 0, 8.85, 0.5)
    canvas.via(COL_Y, y_stub, "Metal2", "Metal3")

    # Amplifier MA, sixteen gates in series on one diffusion
    ma_x, ma_y, ma_l = 1.5, 10.8, 0.3
    for k in range(16):
        canvas.device("nmos", {"w": "3u", "l": "0.3u", "ng": 1}, ma_x + k * (ma_l + 0.38), ma_y)
    gate_strap(canvas, ma_x, ma_y, ma_l, 16, -1, 10.15)
    canvas.hline("Metal1", ma_x + 0.4, COL_Y + 0.25, 10.15, 0.4)
    canvas.via(COL_Y, 10.15, "Metal1", "Metal3")
    canvas.vline("Metal3", COL_Y, y_stub, 32.3, 0.5)
    first = ma_x + strip(ma_l, 0)
    last = ma_x + strip(ma_l, 16)
    canvas.vline("Metal1", first, ma_y + 2.5, 14.8, 0.16)
    canvas.box("Metal1", 0.3, 14.4, first + 0.08, 14.8)
    g_stub = 15.8
    canvas.vline("Metal1", last, ma_y + 2.5, g_stub, 0.16)
    canvas.via(last, g_stub, "Metal1", "Metal2", pad=0.4)
    canvas.hline("Metal2", 3.4, COL_G + 0.3, g_stub, 0.6)
    canvas.via(COL_G, g_stub, "Metal2", "Metal4")

    # Clamp on G and a substrate tie beside it
    clamp_x, clamp_y = 3.0, 16.8
    canvas.device("nmos", {"w": "1u", "l": "0.13u", "ng": 1}, clamp_x, clamp_y)
    canvas.device("ptap1", {"w": "1u", "l": "1u"}, 1.2, clamp_y)
    canvas.box("Metal1", 0.3, 16.9, clamp_x + 0.23, 17.3)
    canvas.vline("Metal1", clamp_x + 0.66, g_stub, clamp_y + 0.5, 0.16)
    canvas.via(clamp_x + 0.66, g_stub, "Metal1", "Metal2", pad=0.4)
    canvas.box("GatPoly", clamp_x + 0.34, clamp_y + 1.0, clamp_x + 0.47, 18.25)
    canvas.box("GatPoly", clamp_x + 0.255, 18.2, clamp_x + 0.555, 18.6)
    canvas.box("Cont", clamp_x + 0.325, 18.32, clamp_x + 0.485, 18.48)
    canvas.box("Metal1", clamp_x + 0.2, 18.15, clamp_x + 0.61, 18.65)
    canvas.box("Via1", clamp_x + 0.31, enb_strap - 0.095, clamp_x + 0.5, enb_strap + 0.095)

    # Current sources MPY and MPG, sharing their VDD strip
    mp_x, mp_y = 1.5, 21.0
    canvas.device("pmos", {"w": "10u", "l": "2u", "ng": 1}, mp_x, mp_y)
    canvas.device("pmos", {"w": "10u", "l": "2u", "ng": 1}, mp_x + 2.38, mp_y)
    canvas.device("ntap1", {"w": "1u", "l": "1u"}, 7.8, 25.5)
    canvas.box("NWell", mp_x - 0.31, mp_y - 0.31, 9.04, mp_y + 10.31)
    gate_strap(canvas, mp_x, mp_y, 2.0, 2, -1, 20.25)
    canvas.vline("Metal1", mp_x + 2.53, pb_strap - 0.3, 20.25, 0.5)
    canvas.via(mp_x + 2.53, pb_strap, "Metal1", "Metal2")
    y_stub_top, g_stub_top = 32.3, 33.3
    canvas.vline("Metal1", mp_x + 0.15, mp_y + 9.5, y_stub_top + 0.2, 0.16)
    canvas.via(mp_x + 0.15, y_stub_top, "Metal1", "Metal2", pad=0.4)
    canvas.hline("Metal2", mp_x, COL_Y + 0.3, y_stub_top, 0.6)
    canvas.via(COL_Y, y_stub_top, "Metal2", "Metal3")
    canvas.vline("Metal1", mp_x + 4.91, mp_y + 9.5, g_stub_top + 0.2, 0.16)
    canvas.via(mp_x + 4.91, g_stub_top, "Metal1", "Metal2", pad=0.4)
    canvas.hline("Metal2", mp_x + 4.7, COL_G + 0.3, g_stub_top, 0.6)
    canvas.via(COL_G, g_stub_top, "Metal2", "Metal4")
    canvas.vline("Metal1", mp_x + 2.53, mp_y + 9.5, vdd_strap + 0.2, 0.16)
    canvas.via(mp_x + 2.53, vdd_strap, "Metal1", "Metal2", pad=0.4)
    canvas.vline("Metal1", 8.3, 26.0, vdd_strap + 0.2, 0.6)
    canvas.via(8.3, vdd_strap, "Metal1", "Metal2")

    # Compensation capacitor, top plate G, bottom plate VSS
    cc_x, cc_y = 2.0, 36.6
    canvas.device("cmim", {"w": f"{CC_SIDE:g}u", "l": f"{CC_SIDE:g}u"}, cc_x, cc_y)
    canvas.box("TopMetal1", COL_G - 1.6, 31.5, COL_G + 1.6, cc_y + 1.0)
    canvas.top_via(COL_G, 32.5)
    canvas.via(COL_G, 32.5, "Metal4", "Metal5")
    canvas.vline("Metal4", COL_G, 0, 33.3, 0.5)
    canvas.box("Metal5", 0.2, 35.5, cc_x, cc_y)
    canvas.via(0.5, 35.9, "Metal1", "Metal5")
    return cell


def draw_cascode(canvas, x, y, master):
    # Cascode MC (two rows of ten fingers) or MM2 (one row of five)
    fingers = 5 if master else 10
    unit = {"w": f"{FINGER_W * fingers:g}u", "l": f"{FINGER_L:g}u", "ng": fingers}
    rows = 1 if master else 2
    x_stub, out_stub = y + 7.4, y + 8.6
    lower = y + 1.5
    upper = y + 9.5
    canvas.device("nmos", unit, x + 2.0, lower)
    gate_strap(canvas, x + 2.0, lower, 2.0, fingers, -1, y + 0.85)
    canvas.hline("Metal1", x + 2.4, x + COL_G + 0.25, y + 0.85, 0.4)
    canvas.via(x + COL_G, y + 0.85, "Metal1", "Metal4")
    if rows == 2:
        canvas.device("nmos", unit, x + 2.0, upper + FINGER_W, mirror=True)
        gate_strap(canvas, x + 2.0, upper + FINGER_W, 2.0, fingers, 1, y + 15.2)
        canvas.hline("Metal1", x + 2.4, x + COL_G + 0.25, y + 15.2, 0.4)
        canvas.via(x + COL_G, y + 15.2, "Metal1", "Metal4")
    for k in range(fingers + 1):
        cx = x + 2.0 + strip(2.0, k)
        top = upper + 0.5 if rows == 2 else out_stub + 0.3
        canvas.vline("Metal1", cx, lower + FINGER_W - 0.5, top, 0.16)
        canvas.vline("Metal1", cx, lower + FINGER_W, min(top, upper), 0.4)
        target = x_stub if k % 2 == 0 else out_stub
        canvas.via(cx, target, "Metal1", "Metal2", pad=0.4)
    canvas.hline("Metal2", x + 1.9, x + COL_X + 0.3, x_stub, 0.6)
    canvas.hline("Metal2", x + 1.9, x + COL_OUT + 0.3, out_stub, 0.6)
    canvas.via(x + COL_X, x_stub, "Metal2", "Metal3")
    canvas.via(x + COL_OUT, out_stub, "Metal2", "Metal3")

    # Substrate tie and ground strap under the block
    canvas.device("ptap1", {"w": "24u", "l": "1u"}, x + 2.0, y - 0.8)
    canvas.hline("Metal2", x, x + SLICE_PITCH, y - 0.3, 0.6)
    for k in range(6):
        canvas.via(x + 3.0 + 4.4 * k, y - 0.3, "Metal1", "Metal2", pad=0.4)
    return x_stub, out_stub


def main():
    layout, top, canvas = new_cell("jolmir_array")

    core = draw_core(canvas)
    center = core["width"] / 2
    slice_left = center - SLICE_PITCH * len(SLICE_ORDER) / 2
    stage = draw_stage(layout)
    vgn, im = core["vgn"], core["im"]

    # Regulating stages and cascodes, one slice each
    for index, name in enumerate(SLICE_ORDER):
        x = slice_left + index * SLICE_PITCH
        top.insert(db.DCellInstArray(stage.cell_index(), db.DTrans(db.DVector(x, STAGE_Y))))
        x_stub, out_stub = draw_cascode(canvas, x, CASCODE_Y, name == "M")

        # X from the cascode through both of its core tracks to the level shifter
        x_column(canvas, x + COL_X, x_stub, STAGE_Y, core["x_tracks"][name], core["width"], TRACK_W)

        # G from the stage down to the cascode gates
        canvas.vline("Metal4", x + COL_G, CASCODE_Y + 0.85, STAGE_Y, 0.5)

        # Output down to the edge, or the master's drain up to IM
        if name == "M":
            canvas.vline("Metal3", x + COL_OUT, out_stub, im, 0.5)
            canvas.via(x + COL_OUT, im, "Metal2", "Metal3")
            im_end = x + COL_OUT + 0.25
        else:
            canvas.vline("Metal3", x + COL_OUT, EDGE_Y, out_stub, 0.5)
            canvas.label("Metal3", f"OUT{name}", x + COL_OUT, EDGE_Y + 0.3)

    # Gate-line filter RF from IM to VGN at the core's left edge
    rf_right = core["left"] - 2.0
    rf_left = rf_right - RF_LENGTH - 0.28
    canvas.device("rppd", {"w": "0.5u", "l": f"{RF_LENGTH:g}u"}, rf_right, im - 0.25, rotate=True)
    canvas.via(rf_right + 0.28, im, "Metal1", "Metal2", pad=0.4)
    canvas.vline("Metal1", rf_left, vgn - 0.2, im + 0.2, 0.4)
    canvas.via(rf_left, vgn, "Metal1", "Metal2", pad=0.4)

    # Gate straps of the core, IM for the master and VGN for the sinks
    vgn_reach = slice_left - 4.8
    canvas.hline("Metal2", vgn_reach - 0.25, core["width"], vgn, TRACK_W)
    canvas.hline("Metal2", rf_right + 0.08, max(im_end, core["width"]), im, TRACK_W)

    # Put the IM pin over the master's drain column
    # IM then flows straight down to MM2 and not along the strap that the master's gate and RF tap,
    # whose drop put every lane 0.1 % above the master with wire resistance extracted.
    canvas.label("Metal2", "IM", im_end - 0.25, im)

    # Clamp MCV on VGN above the ring
    clamp_x, clamp_y = 3.0, core["ring_top"] + 1.2
    canvas.device("nmos", {"w": "1u", "l": "0.13u", "ng": 1}, clamp_x, clamp_y)
    canvas.vline("Metal1", clamp_x + 0.15, core["ring_top"] - 0.5, clamp_y + 0.5, 0.16)
    canvas.box("Metal1", clamp_x + 0.58, clamp_y + 0.3, 5.25, clamp_y + 0.7)
    canvas.via(5.0, clamp_y + 0.5, "Metal1", "Metal3")
    canvas.vline("Metal3", 5.0, vgn, clamp_y + 0.5, 0.5)
    canvas.via(5.0, vgn, "Metal2", "Metal3")
    enb_y = clamp_y + 1.6
    canvas.box("GatPoly", clamp_x + 0.34, clamp_y + 1.0, clamp_x + 0.47, enb_y - 0.15)
    canvas.box("GatPoly", clamp_x + 0.255, enb_y - 0.2, clamp_x + 0.555, enb_y + 0.2)
    canvas.box("Cont", clamp_x + 0.325, enb_y - 0.08, clamp_x + 0.485, enb_y + 0.08)
    canvas.box("Metal1", clamp_x + 0.2, enb_y - 0.25, clamp_x + 0.61, enb_y + 0.25)
    canvas.box("Via1", clamp_x + 0.31, enb_y - 0.095, clamp_x + 0.5, enb_y + 0.095)
    enb_column = slice_left - 2.6
    canvas.hline("Metal2", enb_column - 0.25, clamp_x + 0.61, enb_y, 0.6)
    canvas.via(enb_column, enb_y, "Metal2", "Metal3")
    canvas.vline("Metal3", enb_column, enb_y, STAGE_Y + 18.4, 0.5)
    canvas.via(enb_column, STAGE_Y + 18.4, "Metal2", "Metal3")

    # Stage straps reach the ports at the left end
    for y, width, name in ((VSS_STRAP_Y, VSS_STRAP_W, "VSS"), (18.4, 0.6, "ENB"), (19.6, 0.6, "PB"), (34.5, 1.0, "VDD")):
        canvas.hline("Metal2", enb_column - 0.6, slice_left, STAGE_Y + y, width)
        canvas.label("Metal2", name, enb_column - 0.4, STAGE_Y + y)

    # Ground from the ring to the cascode and stage straps between slices
    for index in range(1, len(SLICE_ORDER)):
        x = slice_left + (index - 1) * SLICE_PITCH + COL_VSS
        if core["left"] < x < core["right"]:
            canvas.vline("Metal2", x, CASCODE_Y - 0.6, core["ring_bottom"] + 0.9, 0.6)
            canvas.via(x, core["ring_bottom"] + 0.5, "Metal1", "Metal2")
            canvas.vline("Metal2", x, core["ring_top"] - 0.9, STAGE_Y + 1.0, 0.6)
            canvas.via(x, core["ring_top"] - 0.5, "Metal1", "Metal2")

    # Gate-line decoupling, top plates VGN, bottom plates VSS
    decap_left = center - 2 * DECAP_PITCH + 0.6
    for row in range(2):
        for column in range(4):
            x = decap_left + column * DECAP_PITCH
            y = DECAP_Y + row * DECAP_PITCH
            canvas.device("cmim", {"w": f"{DECAP_SIDE:g}u", "l": f"{DECAP_SIDE:g}u"}, x, y)
            middle = DECAP_SIDE / 2
            if column < 3:
                canvas.box("TopMetal1", x + DECAP_SIDE - 1.0, y + middle - 2.0, x + DECAP_PITCH + 1.0, y + middle + 2.0)
                canvas.box("Metal5", x + DECAP_SIDE, y + middle - 10.5, x + DECAP_PITCH, y + middle - 6.5)
            if row == 0:
                canvas.box("TopMetal1", x + middle - 2.0, y + DECAP_SIDE - 1.0, x + middle + 2.0, y + DECAP_PITCH + 1.0)
                canvas.box("Metal5", x + middle + 7.5, y + DECAP_SIDE, x + middle + 11.5, y + DECAP_PITCH)
    for index in range(len(SLICE_ORDER)):
        x = slice_left + index * SLICE_PITCH + 8.0
        canvas.box("Metal5", x - 1.0, STAGE_Y + 62.0, x + 1.0, DECAP_Y)
    canvas.box("TopMetal1", vgn_reach - 0.82, DECAP_Y - 3.0, vgn_reach + 0.82, DECAP_Y + 1.0)
    canvas.top_via(vgn_reach, DECAP_Y - 2.2)
    canvas.via(vgn_reach, DECAP_Y - 2.2, "Metal3", "Metal5")
    canvas.vline("Metal3", vgn_reach, vgn, DECAP_Y - 2.2, 0.5)
    canvas.via(vgn_reach, vgn, "Metal2", "Metal3")

    write(layout, top, "jolmir_array")


if __name__ == "__main__":
    main()
