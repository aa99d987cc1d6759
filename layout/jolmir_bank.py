# Jolmir bank layout

import klayout.db as db

from pcells import Canvas, core_column, new_cell, strip, substrate_ring, write, x_column

# Grid of the core (um)
FINGER_PITCH = 3.6
FINGER_W = 10.0
FINGER_L = 2.0
HALF_A = ["1", "2", "3", "4"] * 6
HALF_B = ["4", "3", "2", "1"] * 6
ROW_A = ["D"] + HALF_A + ["M"] * 3 + HALF_A[::-1] + ["D"]
ROW_B = ["D"] + HALF_B + ["M"] * 3 + HALF_B[::-1] + ["D"]
SOURCES = ["1", "2", "M", "3", "4"]
TRACK_W = 0.6
TRACK_PITCH = 1.1
RING_W = 1.0
STRAP_W = 4.0
SIDE_W = 1.5
FEEDER_W = 8.0

# Slices, one for each source and one for the master
SLICE_PITCH = 40.0
SLICE_ORDER = ["1", "2", "M", "3", "4"]
CASCODE_Y = -16.5
EDGE_Y = CASCODE_Y - 5.0
IP_WIRE_Y = CASCODE_Y - 2.5
STAGE_H = 51.5
BOOST_H = 40.0
DECAP_PITCH = 48.0
DECAP_SIDE = 45.0
CC_SIDE = 26.0
RF_LENGTH = 2.0
PIN_MARGIN = 14.0

# Columns inside a slice
COL_X = 25.0
COL_Y = 26.5
COL_G = 29.5
COL_ENR = 31.0
COL_OUT = 33.0
COL_VDD_CC = 35.0
RF_RIGHT = 37.0

# Straps of the stage (stage coordinates)
STAGE_VSS = 1.0
STAGE_NB = 21.0
STAGE_ENR = 21.9
STAGE_VDD_LOW = 36.4
STAGE_VDD = 50.5
DA_CLAMP = 41.5


def tap(canvas, x, edge, bus, pad=0.4):
    # Run a source or drain strip from the device edge to a Metal2 bus
    inner = edge + 0.5 if bus < edge else edge - 0.5
    canvas.vline("Metal1", x, min(inner, bus - 0.2), max(inner, bus + 0.2), 0.16)
    canvas.via(x, bus, "Metal1", "Metal2", pad=pad)


def gate_bar(canvas, x, edge, l, fingers, side, y):
    # Extend the gates past the device edge to a contacted poly bar
    pitch = l + 0.38
    for k in range(fingers):
        left = x + 0.34 + k * pitch
        canvas.box("GatPoly", left, edge + side * 0.1, left + l, y)
    x1 = x + 0.34
    x2 = x1 + (fingers - 1) * pitch + l
    if x2 - x1 < 0.3:
        middle = (x1 + x2) / 2
        x1, x2 = middle - 0.15, middle + 0.15
    canvas.box("GatPoly", x1, y - 0.225, x2, y + 0.225)
    count = max(1, int((x2 - x1 - 0.3) / 0.34 + 1e-6) + 1)
    start = (x1 + x2) / 2 - (count - 1) * 0.34 / 2
    for index in range(count):
        cx = start + index * 0.34
        canvas.box("Cont", cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)
    left, right = start - 0.18, start + (count - 1) * 0.34 + 0.18
    canvas.box("Metal1", left, y - 0.2, right, y + 0.2)
    return (left + right) / 2


def via_grid(canvas, x1, x2, y1, y2, lower, upper, pitch=0.8):
    # Fill a rectangle with stacked vias between two metals
    columns = int((x2 - x1 - 0.4) / pitch) + 1
    rows = int((y2 - y1 - 0.4) / pitch) + 1
    x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    names = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    cuts = ["Via1", "Via2", "Via3", "Via4"]
    first, last = names.index(lower), names.index(upper)
    for level in range(first, last + 1):
        canvas.box(names[level], x1, y1, x2, y2)
    for column in range(columns):
        for row in range(rows):
            cx, cy = x0 + column * pitch, y0 + row * pitch
            for level in range(first, last):
                canvas.box(cuts[level], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def top_via_grid(canvas, x1, x2, y1, y2, pitch=1.0):
    # Join Metal5 and TopMetal1 over a rectangle
    columns = int((x2 - x1 - 1.3) / pitch) + 1
    rows = int((y2 - y1 - 1.3) / pitch) + 1
    x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    canvas.box("Metal5", x1, y1, x2, y2)
    canvas.box("TopMetal1", x1, y1, x2, y2)
    for column in range(columns):
        for row in range(rows):
            cx, cy = x0 + column * pitch, y0 + row * pitch
            canvas.box("TopVia1", cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21)


def draw_core(canvas):
    width = (len(ROW_A) - 1) * FINGER_PITCH + 2.68
    ring_bottom = 0.0
    strap_low = ring_bottom + RING_W + 1.5
    lower_tracks = [strap_low + STRAP_W + 0.9 + k * TRACK_PITCH for k in range(len(SOURCES))]
    row_b = lower_tracks[-1] + 0.9
    vgp = row_b + FINGER_W + 1.3
    ip = vgp + TRACK_PITCH
    row_a = ip + 1.3
    upper_tracks = [row_a + FINGER_W + 0.9 + k * TRACK_PITCH for k in range(len(SOURCES))]
    strap_high = upper_tracks[-1] + 0.9
    ring_top = strap_high + STRAP_W + 1.5 + RING_W

    # Mirror the track order so that both rows see the same distances
    tracks = {name: (upper_tracks[k], lower_tracks[-1 - k]) for k, name in enumerate(SOURCES)}

    for column, (name_a, name_b) in enumerate(zip(ROW_A, ROW_B)):
        x = column * FINGER_PITCH
        source = x + 0.15
        drain = x + 2.53
        gate = x + 1.34
        core_column(canvas, "pmos", x, row_a, row_b, FINGER_W, FINGER_L)

        # Tie the sources to the VDD straps
        canvas.vline("Metal1", source, row_a + 1.0, strap_high + 0.5, 0.16)
        canvas.vline("Metal1", source, strap_low + STRAP_W - 0.5, row_b + FINGER_W - 1.0, 0.16)

        if name_a == "D":
            # Short gate, source and drain of a dummy in the middle
            canvas.box("Metal1", x + 0.07, row_b + FINGER_W, x + 2.61, row_a)
            continue

        # Take the drains out to their own tracks
        upper = tracks[name_a][0]
        lower = tracks[name_b][1]
        canvas.vline("Metal1", drain, row_a + FINGER_W, upper + 0.3, 0.4)
        canvas.vline("Metal1", drain, lower - 0.3, row_b, 0.4)
        for y in (upper, lower):
            canvas.box("Via1", drain - 0.095, y - 0.095, drain + 0.095, y + 0.095)

        # Land the gate on the VGP strap, or the master's on the IP strap
        strap = ip if name_a == "M" else vgp
        for dx in (-0.4, 0.4):
            canvas.box("Via1", gate + dx - 0.095, strap - 0.095, gate + dx + 0.095, strap + 0.095)

    # N-well with its VDD straps on ntap and Metal2
    well_left = -SIDE_W - 1.3
    well_right = width + SIDE_W + 1.3
    canvas.box("NWell", well_left, strap_low - 0.5, well_right, strap_high + STRAP_W + 0.5)
    for y in (strap_low, strap_high):
        canvas.device("ntap1", {"w": f"{width + 2 * SIDE_W + 2.0:.2f}u", "l": f"{STRAP_W:g}u"}, -SIDE_W - 1.0, y)
        canvas.box("Metal2", -SIDE_W - 1.0, y + 0.1, width + SIDE_W + 1.0, y + STRAP_W - 0.1)
        via_grid(canvas, -SIDE_W - 0.6, width + SIDE_W + 0.6, y + 0.3, y + STRAP_W - 0.3, "Metal1", "Metal2", pitch=1.0)
    side_length = strap_high - strap_low - STRAP_W - 0.6
    for x in (-SIDE_W - 1.0, width + 1.0):
        canvas.device("ntap1", {"w": f"{SIDE_W:g}u", "l": f"{side_length:.2f}u"}, x, strap_low + STRAP_W + 0.3)
        canvas.box("Metal1", x + 0.08, strap_low + STRAP_W - 0.5, x + SIDE_W - 0.08, strap_high + 0.5)

    # Substrate ring
    left = well_left - 1.0 - RING_W
    right = well_right + 1.0 + RING_W
    substrate_ring(canvas, left, right, ring_bottom, ring_top, RING_W)

    return {"width": width, "ring_top": ring_top, "ring_bottom": ring_bottom, "left": left, "right": right,
            "vgp": vgp, "ip": ip, "x_tracks": tracks, "strap_low": strap_low + STRAP_W / 2,
            "strap_high": strap_high + STRAP_W / 2}


def draw_stage(layout):
    # One regulating stage, placed once for the master and once for each source
    cell = layout.create_cell("jolmir_bank_stage")
    canvas = Canvas(layout, cell)

    # Full-width straps, the ground one over the substrate ring below
    canvas.hline("Metal2", 0, SLICE_PITCH, STAGE_VSS, 1.2)
    canvas.hline("Metal1", 0, SLICE_PITCH, STAGE_VSS, 0.8)
    for x in (3.5, 7.0, 11.0, 16.0, 22.0, 27.8, 33.0, 37.5):
        canvas.box("Via1", x - 0.095, STAGE_VSS - 0.095, x + 0.095, STAGE_VSS + 0.095)
    canvas.hline("Metal2", 0, SLICE_PITCH, STAGE_NB, 0.6)
    canvas.hline("Metal2", 0, SLICE_PITCH, STAGE_ENR, 0.6)
    canvas.hline("Metal2", 0, SLICE_PITCH, STAGE_VDD_LOW, 0.8)
    canvas.hline("Metal2", 0, SLICE_PITCH, STAGE_VDD, 1.0)

    # Substrate tie along the left side
    canvas.device("ptap1", {"w": "1u", "l": "28.2u"}, 0.3, 5.4)
    canvas.box("Metal1", 0.38, STAGE_VSS - 0.4, 1.22, 5.8)

    # Tail MT, load ML and switch MSW, sources down to their buses
    row1 = 5.4
    mt_x, ml_x, msw_x = 2.0, 13.0, 19.6
    ns_bus, yp_bus, gp_bus = 2.4, 3.3, 4.2
    canvas.device("nmos", {"w": "60u", "l": "2u", "ng": 4}, mt_x, row1)
    canvas.device("nmos", {"w": "30u", "l": "2u", "ng": 2}, ml_x, row1)
    canvas.device("nmos", {"w": "20u", "l": "0.13u", "ng": 2}, msw_x, row1)
    for k in range(5):
        tap(canvas, mt_x + strip(2.0, k), row1, ns_bus if k % 2 == 0 else yp_bus)
    for k in range(3):
        tap(canvas, ml_x + strip(2.0, k), row1, ns_bus if k % 2 == 0 else gp_bus)
    for k in range(3):
        tap(canvas, msw_x + strip(0.13, k), row1, STAGE_VSS if k % 2 == 0 else ns_bus)
    canvas.hline("Metal2", mt_x - 0.05, msw_x + strip(0.13, 1) + 0.2, ns_bus, 0.5)
    canvas.hline("Metal2", mt_x + strip(2.0, 1) - 0.2, COL_Y + 0.25, yp_bus, 0.5)
    canvas.hline("Metal2", ml_x + strip(2.0, 1) - 0.2, COL_G + 0.25, gp_bus, 0.5)
    canvas.via(COL_Y, yp_bus, "Metal2", "Metal3")
    canvas.via(COL_G, gp_bus, "Metal2", "Metal4")

    # Gates of MT and ML on NB, MSW on ENR
    gate_bar(canvas, mt_x, row1 + 15.0, 2.0, 4, 1, STAGE_NB)
    gate_bar(canvas, ml_x, row1 + 15.0, 2.0, 2, 1, STAGE_NB)
    canvas.box("Metal1", mt_x + 0.3, STAGE_NB - 0.2, ml_x + 4.5, STAGE_NB + 0.2)
    for x in (4.0, 8.0, 15.5):
        canvas.box("Via1", x - 0.095, STAGE_NB - 0.095, x + 0.095, STAGE_NB + 0.095)
    msw_gate_y = row1 + 10.6
    gate_bar(canvas, msw_x, row1 + 10.0, 0.13, 2, 1, msw_gate_y)
    canvas.box("Metal1", msw_x + 0.4, msw_gate_y - 0.2, 22.7, msw_gate_y + 0.2)
    canvas.vline("Metal1", 22.5, msw_gate_y - 0.2, STAGE_ENR + 0.25, 0.4)
    canvas.via(22.5, STAGE_ENR, "Metal1", "Metal2")

    # Place MLSN beside the sixteen MAN in series
    row2 = 23.6
    mls_x, man_x = 2.0, 5.6
    gate_y = 23.0
    canvas.device("nmos", {"w": "10u", "l": "2u", "ng": 1}, mls_x, row2)
    for k in range(16):
        canvas.device("nmos", {"w": "8u", "l": "0.13u", "ng": 1}, man_x + k * 0.51, row2)
    mls_gate = gate_bar(canvas, mls_x, row2, 2.0, 1, -1, gate_y)
    gate_bar(canvas, man_x, row2, 0.13, 16, -1, gate_y)

    # Tie the MAN gates to ENR and the MLSN gate to XP
    canvas.box("Metal1", 9.6, STAGE_ENR - 0.25, 10.0, gate_y)
    canvas.via(9.8, STAGE_ENR, "Metal1", "Metal2", pad=0.4)
    canvas.via(mls_gate, gate_y, "Metal1", "Metal2", pad=0.4)
    canvas.hline("Metal2", mls_gate - 0.2, COL_X + 0.25, gate_y, 0.5)
    canvas.via(COL_X, gate_y, "Metal2", "Metal3")

    # Join the pair's sources on YP and take MAN's drain DA up
    yp_high = 34.4
    tap(canvas, mls_x + strip(2.0, 0), row2 + 10.0, STAGE_VDD_LOW)
    tap(canvas, mls_x + strip(2.0, 1), row2 + 10.0, yp_high)
    tap(canvas, man_x + strip(0.13, 16), row2 + 8.0, yp_high)
    canvas.hline("Metal2", mls_x + strip(2.0, 1) - 0.2, COL_Y + 0.25, yp_high, 0.5)
    canvas.via(COL_Y, yp_high, "Metal2", "Metal3")
    canvas.vline("Metal3", COL_Y, yp_bus, yp_high, 0.5)
    row3 = 38.6
    pgate_y = 38.0
    da = man_x + strip(0.13, 0)
    canvas.vline("Metal1", da, row2 + 7.5, pgate_y, 0.16)

    # Mirror MPD and MPO, clamps MCL on GP, MCX on XP and MCD on DA
    mpd_x, mpo_x, mcl_x, mcx_x, mcd_x = 2.0, 5.56, 12.5, 14.5, 16.5
    canvas.device("pmos", {"w": "20u", "l": "1u", "ng": 2}, mpd_x, row3)
    canvas.device("pmos", {"w": "20u", "l": "1u", "ng": 2}, mpo_x, row3)
    canvas.device("pmos", {"w": "1u", "l": "0.13u", "ng": 1}, mcl_x, row3)
    canvas.device("pmos", {"w": "1u", "l": "0.13u", "ng": 1}, mcx_x, row3)
    canvas.device("pmos", {"w": "1u", "l": "0.13u", "ng": 1}, mcd_x, row3)
    canvas.device("ntap1", {"w": "1u", "l": "10u"}, 10.0, row3)
    canvas.box("NWell", 1.5, 37.3, 17.75, 49.1)
    canvas.box("pSD", mpd_x - 0.18, row3 - 0.3, mpo_x + 3.24, row3 + 10.3)
    gate_bar(canvas, mpd_x, row3, 1.0, 2, -1, pgate_y)
    gate_bar(canvas, mpo_x, row3, 1.0, 2, -1, pgate_y)
    canvas.box("Metal1", mpd_x + 0.4, pgate_y - 0.2, mpo_x + 2.7, pgate_y + 0.2)
    canvas.box("Metal1", mpd_x + strip(1.0, 1) - 0.08, pgate_y, mpd_x + strip(1.0, 1) + 0.08, row3 + 0.5)
    mcl_gate = gate_bar(canvas, mcl_x, row3, 0.13, 1, -1, pgate_y)
    mcx_gate = gate_bar(canvas, mcx_x, row3, 0.13, 1, -1, pgate_y)
    mcd_gate = gate_bar(canvas, mcd_x, row3, 0.13, 1, -1, pgate_y)

    # Clamp gates on ENR through their own column
    for x in (mcl_gate, mcx_gate, mcd_gate):
        canvas.box("Via1", x - 0.095, pgate_y - 0.095, x + 0.095, pgate_y + 0.095)
    canvas.hline("Metal2", mcl_gate - 0.2, COL_ENR + 0.25, pgate_y, 0.36)
    canvas.via(COL_ENR, pgate_y, "Metal2", "Metal3")
    canvas.via(COL_ENR, STAGE_ENR, "Metal2", "Metal3")
    canvas.vline("Metal3", COL_ENR, STAGE_ENR, pgate_y, 0.5)

    # Sources of the PMOS up to VDD, GP up to its bus
    gp_high, xp_clamp = 49.4, 40.5
    for x in (mpd_x, mpo_x):
        for k in (0, 2):
            tap(canvas, x + strip(1.0, k), row3 + 10.0, STAGE_VDD)
    tap(canvas, mpo_x + strip(1.0, 1), row3 + 10.0, gp_high)
    tap(canvas, mcl_x + strip(0.13, 0), row3 + 1.0, STAGE_VDD)
    tap(canvas, mcl_x + strip(0.13, 1), row3 + 1.0, gp_high)
    tap(canvas, mcx_x + strip(0.13, 0), row3 + 1.0, STAGE_VDD)
    tap(canvas, mcx_x + strip(0.13, 1), row3 + 1.0, xp_clamp)
    tap(canvas, mcd_x + strip(0.13, 0), row3 + 1.0, STAGE_VDD)
    tap(canvas, mcd_x + strip(0.13, 1), row3 + 1.0, DA_CLAMP)
    canvas.via(mpd_x + strip(1.0, 1), DA_CLAMP, "Metal1", "Metal2", pad=0.4)
    canvas.hline("Metal2", mpd_x + strip(1.0, 1) - 0.2, mcd_x + strip(0.13, 1) + 0.2, DA_CLAMP, 0.5)
    canvas.vline("Metal1", 10.5, row3 + 9.5, STAGE_VDD + 0.2, 0.4)
    canvas.via(10.5, STAGE_VDD, "Metal1", "Metal2")
    canvas.hline("Metal2", mpo_x + strip(1.0, 1) - 0.2, COL_G + 0.25, gp_high, 0.5)
    canvas.via(COL_G, gp_high, "Metal2", "Metal4")
    canvas.vline("Metal4", COL_G, 0, gp_high, 0.5)

    # XP column from the core up to MLSN and MCX
    canvas.hline("Metal2", mcx_x + strip(0.13, 1) - 0.2, COL_X + 0.25, xp_clamp, 0.5)
    canvas.via(COL_X, xp_clamp, "Metal2", "Metal3")
    canvas.vline("Metal3", COL_X, 0, xp_clamp, 0.5)

    # Compensation capacitor over the stage, top plate GP, bottom plate VDD
    cc_x, cc_y = 12.5, 21.5
    canvas.device("cmim", {"w": f"{CC_SIDE:g}u", "l": f"{CC_SIDE:g}u"}, cc_x, cc_y)
    canvas.via(COL_G, 18.0, "Metal4", "Metal5")
    canvas.top_via(COL_G, 18.0)
    canvas.box("TopMetal1", COL_G - 1.6, 17.1, COL_G + 1.6, cc_y + 1.4)
    canvas.via(COL_VDD_CC, STAGE_VDD_LOW, "Metal2", "Metal5")
    return cell


def draw_cascode(canvas, x, y, master):
    # Cascode MCP of a source or MPM2 of the master, in its own n-well tied to its X
    fingers = 2 if master else 8
    width = 0.3 + fingers * 1.38
    device_x = x + 3.0
    x_bus, out_bus = y + 13.0, y + 14.0
    canvas.device("pmos", {"w": f"{10 * fingers:g}u", "l": "1u", "ng": fingers}, device_x, y + 2.0)
    canvas.device("ntap1", {"w": "1u", "l": "10u"}, x + 1.0, y + 2.0)
    canvas.box("NWell", x + 0.7, y + 1.6, device_x + width + 0.35, y + 12.4)
    gate_bar(canvas, device_x, y + 2.0, 1.0, fingers, -1, y + 1.4)
    canvas.hline("Metal1", device_x + 0.4, x + COL_G + 0.25, y + 1.4, 0.4)
    canvas.via(x + COL_G, y + 1.4, "Metal1", "Metal4")
    for k in range(fingers + 1):
        tap(canvas, device_x + strip(1.0, k), y + 12.0, x_bus if k % 2 == 0 else out_bus)
    canvas.vline("Metal1", x + 1.5, y + 11.5, x_bus + 0.25, 0.4)
    canvas.via(x + 1.5, x_bus, "Metal1", "Metal2")
    canvas.hline("Metal2", x + 1.25, x + COL_X + 0.25, x_bus, 0.5)
    canvas.via(x + COL_X, x_bus, "Metal2", "Metal3")
    canvas.hline("Metal2", device_x + strip(1.0, 1) - 0.2, x + COL_OUT + 0.25, out_bus, 0.5)
    canvas.via(x + COL_OUT, out_bus, "Metal2", "Metal3")
    return x_bus, out_bus


def draw_boost(canvas, x, y, vgp_column):
    # Start-up boost of VGP and the VGP clamp, above the master's stage
    vss_low, nsb, bs1, bs_low = y + 0.8, y + 1.7, y + 2.6, y + 3.5
    nb_lane, enr_lane, vgp_lane, bs_lane = y + 21.0, y + 21.9, y + 22.8, y + 23.7
    bs_high, vgp_high, vss_high, vdd_high = y + 36.6, y + 37.5, y + 38.4, y + 39.3
    col_vdd, col_vgp, col_bs, col_enr, col_nb, col_vss = (x + c for c in (17.0, 18.2, 19.4, 20.6, 21.8, 23.0))

    # Stack MNS1 and MNS2 with its switch MSWB
    row = y + 4.5
    mns1_x, mns2_x, mswb_x = x + 2.0, x + 8.5, x + 15.0
    canvas.device("ptap1", {"w": "1u", "l": "15u"}, x + 0.3, row)
    canvas.vline("Metal1", x + 0.8, vss_low - 0.25, row + 0.5, 0.4)
    canvas.via(x + 0.8, vss_low, "Metal1", "Metal2")
    canvas.device("nmos", {"w": "30u", "l": "2u", "ng": 2}, mns1_x, row)
    canvas.device("nmos", {"w": "30u", "l": "2u", "ng": 2}, mns2_x, row)
    canvas.device("nmos", {"w": "10u", "l": "0.13u", "ng": 1}, mswb_x, row)
    for k, bus in enumerate((bs1, bs_low, bs1)):
        tap(canvas, mns1_x + strip(2.0, k), row, bus)
    for k, bus in enumerate((bs1, nsb, bs1)):
        tap(canvas, mns2_x + strip(2.0, k), row, bus)
    tap(canvas, mswb_x + strip(0.13, 0), row, nsb)
    tap(canvas, mswb_x + strip(0.13, 1), row, vss_low)
    canvas.hline("Metal2", mns1_x - 0.05, mns2_x + strip(2.0, 2) + 0.2, bs1, 0.5)
    canvas.hline("Metal2", mns2_x + strip(2.0, 1) - 0.2, mswb_x + 0.35, nsb, 0.5)
    canvas.hline("Metal2", mns1_x + strip(2.0, 1) - 0.2, col_bs + 0.25, bs_low, 0.5)
    canvas.hline("Metal2", x + 0.55, col_vss + 0.25, vss_low, 0.5)

    # Gate the stack from NB and the switch from ENR
    gate_bar(canvas, mns1_x, row + 15.0, 2.0, 2, 1, row + 15.6)
    gate_bar(canvas, mns2_x, row + 15.0, 2.0, 2, 1, row + 15.6)
    canvas.box("Metal1", mns1_x + 0.3, row + 15.4, mns2_x + 4.5, row + 15.8)
    canvas.vline("Metal1", x + 7.5, row + 15.4, nb_lane + 0.25, 0.4)
    canvas.via(x + 7.5, nb_lane, "Metal1", "Metal2")
    mswb_gate = gate_bar(canvas, mswb_x, row + 10.0, 0.13, 1, 1, row + 10.6)
    canvas.vline("Metal1", mswb_gate, row + 10.4, enr_lane + 0.25, 0.36)
    canvas.via(mswb_gate, enr_lane, "Metal1", "Metal2", pad=0.4)

    # Place MPS, MPB, MCB and MCV in one n-well
    prow = y + 26.0
    mps_x, mpb_x, mcb_x, mcv_x = x + 2.0, x + 6.0, x + 9.0, x + 11.0
    canvas.device("pmos", {"w": "10u", "l": "2u", "ng": 1}, mps_x, prow)
    canvas.device("pmos", {"w": "2u", "l": "1u", "ng": 1}, mpb_x, prow)
    canvas.device("pmos", {"w": "1u", "l": "0.13u", "ng": 1}, mcb_x, prow)
    canvas.device("pmos", {"w": "1u", "l": "0.13u", "ng": 1}, mcv_x, prow)
    canvas.device("ntap1", {"w": "1u", "l": "10u"}, x + 13.5, prow)
    canvas.box("NWell", x + 1.5, prow - 0.4, x + 14.9, prow + 10.5)
    pgate = prow - 0.6
    mps_gate = gate_bar(canvas, mps_x, prow, 2.0, 1, -1, pgate)
    mpb_gate = gate_bar(canvas, mpb_x, prow, 1.0, 1, -1, pgate)
    mcb_gate = gate_bar(canvas, mcb_x, prow, 0.13, 1, -1, pgate)
    mcv_gate = gate_bar(canvas, mcv_x, prow, 0.13, 1, -1, pgate)
    for gate, lane in ((mps_gate, vgp_lane), (mpb_gate, bs_lane), (mcb_gate, enr_lane), (mcv_gate, enr_lane)):
        canvas.vline("Metal1", gate, lane - 0.2, pgate, 0.36)
        canvas.via(gate, lane, "Metal1", "Metal2", pad=0.4)
    canvas.hline("Metal2", x + 7.3, col_nb + 0.25, nb_lane, 0.5)
    canvas.hline("Metal2", min(mswb_gate, mcb_gate) - 0.2, col_enr + 0.25, enr_lane, 0.5)
    canvas.hline("Metal2", vgp_column - 0.25, col_vgp + 0.25, vgp_lane, 0.5)
    canvas.hline("Metal2", mpb_gate - 0.2, col_bs + 0.25, bs_lane, 0.5)

    # PMOS drains and sources up to their buses
    top = prow + 10.0
    tap(canvas, mps_x + strip(2.0, 0), top, vdd_high)
    tap(canvas, mps_x + strip(2.0, 1), top, bs_high)
    tap(canvas, mpb_x + strip(1.0, 0), prow + 2.0, vgp_high)
    tap(canvas, mpb_x + strip(1.0, 1), prow + 2.0, vss_high)
    tap(canvas, mcb_x + strip(0.13, 0), prow + 1.0, vdd_high)
    tap(canvas, mcb_x + strip(0.13, 1), prow + 1.0, bs_high)
    tap(canvas, mcv_x + strip(0.13, 0), prow + 1.0, vdd_high)
    tap(canvas, mcv_x + strip(0.13, 1), prow + 1.0, vgp_high)
    canvas.vline("Metal1", x + 14.0, prow + 9.5, vdd_high + 0.25, 0.4)
    canvas.via(x + 14.0, vdd_high, "Metal1", "Metal2")
    canvas.hline("Metal2", mps_x + strip(2.0, 1) - 0.2, col_bs + 0.25, bs_high, 0.5)
    canvas.hline("Metal2", mpb_x + strip(1.0, 0) - 0.2, col_vgp + 0.25, vgp_high, 0.5)
    canvas.hline("Metal2", mpb_x + strip(1.0, 1) - 0.2, col_vss + 0.25, vss_high, 0.5)
    canvas.hline("Metal2", mps_x - 0.05, col_vdd + 0.25, vdd_high, 0.6)

    # Run BS and VGP on local columns and the rest down to the stage's straps
    canvas.vline("Metal3", col_bs, bs_low, bs_high, 0.5)
    for level in (bs_low, bs_lane, bs_high):
        canvas.via(col_bs, level, "Metal2", "Metal3")
    canvas.vline("Metal3", col_vgp, vgp_lane, vgp_high, 0.5)
    for level in (vgp_lane, vgp_high):
        canvas.via(col_vgp, level, "Metal2", "Metal3")
    stage_y = y - STAGE_H - 1.0
    for column, levels, bottom in ((col_vdd, (vdd_high,), stage_y + STAGE_VDD),
                                   (col_enr, (enr_lane,), stage_y + STAGE_ENR),
                                   (col_nb, (nb_lane,), stage_y + STAGE_NB),
                                   (col_vss, (vss_low, vss_high), stage_y + STAGE_VSS)):
        canvas.vline("Metal3", column, bottom, max(levels), 0.5)
        for level in levels + (bottom,):
            canvas.via(column, level, "Metal2", "Metal3")


def main():
    layout, top, canvas = new_cell("jolmir_bank")

    core = draw_core(canvas)
    center = core["width"] / 2
    slice_left = center - SLICE_PITCH * len(SLICE_ORDER) / 2
    stage = draw_stage(layout)
    stage_y = core["ring_top"] - RING_W / 2 - STAGE_VSS
    boost_y = stage_y + STAGE_H + 1.0
    decap_y = boost_y + BOOST_H + 2.0
    vgp, ip = core["vgp"], core["ip"]
    pin_x = slice_left - PIN_MARGIN
    vgp_column = slice_left - 3.0
    spine = (pin_x + 2.0, pin_x + 6.0)

    # Regulating stages and cascodes, one slice each
    for index, name in enumerate(SLICE_ORDER):
        x = slice_left + index * SLICE_PITCH
        top.insert(db.DCellInstArray(stage.cell_index(), db.DTrans(db.DVector(x, stage_y))))
        x_bus, out_bus = draw_cascode(canvas, x, CASCODE_Y, name == "M")

        # X from the cascode through both of its core tracks to the stage
        x_column(canvas, x + COL_X, x_bus, stage_y, core["x_tracks"][name], core["width"], TRACK_W)

        # GP from the stage down to the cascode gates
        canvas.vline("Metal4", x + COL_G, CASCODE_Y + 1.4, stage_y, 0.5)

        if name != "M":
            canvas.vline("Metal3", x + COL_OUT, EDGE_Y, out_bus, 0.5)
            canvas.label("Metal3", f"SRC{name}", x + COL_OUT, EDGE_Y + 0.3)
            continue

        # Put the IP pin where MPM2's drain current turns down the column to the west wire
        # The MPM1 gate strap and RF then branch off a point that no DC current passes. With RF tapped
        # on the drain bus instead, the extraction with wire resistance put every source 0.18 % low.
        canvas.vline("Metal3", x + COL_OUT, IP_WIRE_Y, ip, 0.5)
        canvas.via(x + COL_OUT, ip, "Metal2", "Metal3")
        canvas.via(x + COL_OUT, IP_WIRE_Y, "Metal3", "Metal5")
        canvas.hline("Metal5", pin_x, x + COL_OUT + 0.5, IP_WIRE_Y, 1.0)
        canvas.label("Metal3", "IP", x + COL_OUT, out_bus)
        ip_left = 24 * FINGER_PITCH + FINGER_PITCH - 0.2
        canvas.hline("Metal2", ip_left, x + COL_OUT + 0.3, ip, TRACK_W)

        # Filter RF from the IP column, above the point where IP's current turns down, to a VGP column
        rf_y = out_bus + 1.2
        rf_left = x + RF_RIGHT - RF_LENGTH - 0.28
        canvas.device("rppd", {"w": "0.5u", "l": f"{RF_LENGTH:g}u"}, x + RF_RIGHT, rf_y - 0.25, rotate=True)
        canvas.via(rf_left, rf_y, "Metal1", "Metal3")
        canvas.hline("Metal3", x + COL_OUT, rf_left + 0.25, rf_y, 0.5)
        rf_column = x + RF_RIGHT + 0.28
        canvas.via(rf_column, rf_y, "Metal1", "Metal3")
        canvas.vline("Metal3", rf_column, rf_y, vgp, 0.5)
        canvas.via(rf_column, vgp, "Metal2", "Metal3")
        vgp_right = rf_column + 0.3

        draw_boost(canvas, x, boost_y, vgp_column)

    # VGP strap of the sources' gates, out to the column that reaches the decoupling
    canvas.hline("Metal2", vgp_column - 0.25, max(core["width"], vgp_right), vgp, TRACK_W)
    canvas.vline("Metal3", vgp_column, vgp, decap_y - 2.2, 0.5)
    canvas.via(vgp_column, vgp, "Metal2", "Metal3")
    canvas.via(vgp_column, boost_y + 22.8, "Metal2", "Metal3")

    # VDD spine at the west edge, feeding both core straps at the master only
    # The feeders run on Metal5 and TopMetal1 in parallel and touch down only at the centre, so the
    # master and every source see the same drop from the pin.
    decap_left = center - 2 * DECAP_PITCH + 1.5
    canvas.box("Metal5", spine[0], core["strap_low"] - FEEDER_W / 2, spine[1], decap_y + 24.0)
    canvas.box("TopMetal1", spine[0], core["strap_low"] - FEEDER_W / 2, spine[1], core["strap_high"] + FEEDER_W / 2)
    for y in (core["strap_low"], core["strap_high"]):
        canvas.hline("Metal5", spine[0], center + 2.8, y, FEEDER_W)
        canvas.hline("TopMetal1", spine[0], center + 2.8, y, FEEDER_W)
        top_via_grid(canvas, spine[0], spine[1], y - FEEDER_W / 2, y + FEEDER_W / 2)
        top_via_grid(canvas, center - 2.8, center + 2.8, y - FEEDER_W / 2, y + FEEDER_W / 2)
        via_grid(canvas, center - 2.8, center + 2.8, y - 1.6, y + 1.6, "Metal2", "Metal5")
    canvas.label("Metal5", "VDD", (spine[0] + spine[1]) / 2, (core["strap_low"] + core["strap_high"]) / 2)

    # Stage straps out to the pins
    for y, width, name in ((STAGE_VSS, 1.2, "VSS"), (STAGE_NB, 0.6, "NB"), (STAGE_ENR, 0.6, "ENR"),
                           (STAGE_VDD_LOW, 0.8, None), (STAGE_VDD, 1.0, None)):
        canvas.hline("Metal2", pin_x, slice_left, stage_y + y, width)
        if name:
            canvas.label("Metal2", name, pin_x + 0.3, stage_y + y)
        else:
            via_grid(canvas, spine[0], spine[1], stage_y + y - 0.4, stage_y + y + 0.4, "Metal2", "Metal5")

    # Gate-line decoupling, top plates VGP, bottom plates VDD
    for row in range(4):
        for column in range(4):
            x = decap_left + column * DECAP_PITCH
            y = decap_y + row * DECAP_PITCH
            canvas.device("cmim", {"w": f"{DECAP_SIDE:g}u", "l": f"{DECAP_SIDE:g}u"}, x, y)
            middle = DECAP_SIDE / 2
            if column < 3:
                canvas.box("TopMetal1", x + DECAP_SIDE - 1.0, y + middle - 2.0, x + DECAP_PITCH + 1.0, y + middle + 2.0)
                canvas.box("Metal5", x + DECAP_SIDE, y + middle - 10.5, x + DECAP_PITCH, y + middle - 6.5)
            if row < 3:
                canvas.box("TopMetal1", x + middle - 2.0, y + DECAP_SIDE - 1.0, x + middle + 2.0, y + DECAP_PITCH + 1.0)
                canvas.box("Metal5", x + middle + 7.5, y + DECAP_SIDE, x + middle + 11.5, y + DECAP_PITCH)
    canvas.box("TopMetal1", vgp_column - 0.9, decap_y - 3.1, decap_left + 4.0, decap_y + 1.0)
    canvas.top_via(vgp_column, decap_y - 2.2)
    canvas.via(vgp_column, decap_y - 2.2, "Metal3", "Metal5")
    canvas.box("Metal5", spine[1] - 0.5, decap_y + 20.0, decap_left, decap_y + 24.0)

    write(layout, top, "jolmir_bank")


if __name__ == "__main__":
    main()
