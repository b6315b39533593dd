#!/usr/bin/env python3
"""Model bench: block parameters at the corner, the model's S21 against the transistors', and IIP3."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from siewake import characterise, model  # noqa: E402


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])

    errors = {}
    reflection = {}
    for mode in ("hg", "lp"):
        parameters, transistor, _ = characterise.characterise(folder, header, netlist, vdd, temp_c, mode)
        path = os.path.join(folder, f"parameters_{mode}.json")
        model.save_parameters(parameters, path)

        # the model works from the file alone, as the long records do
        amplifier = model.Amplifier(model.load_parameters(path))
        model_db = 20 * math.log10(abs(amplifier.s21(model.F_CENTRE)))
        transistor_db = 20 * math.log10(abs(transistor["s21"]))
        errors[mode] = model_db - transistor_db
        reflection[mode] = abs(amplifier.s11(model.F_CENTRE) - transistor["s11"])

        print(f"s21_{mode}_model_db = {model_db:.4f}")
        print(f"s21_{mode}_transistor_db = {transistor_db:.4f}")
        print(f"s11_{mode}_model_db = {20 * math.log10(abs(amplifier.s11(model.F_CENTRE))):.4f}")
        print(f"s11_{mode}_transistor_db = {20 * math.log10(abs(transistor['s11'])):.4f}")
        print(f"nf_{mode}_model_db = {amplifier.nf_db(model.F_CENTRE):.4f}")

        # real part of the input: eq. (6), the gate coil's loss and the rest
        total = amplifier.input_impedance(model.F_CENTRE).real
        paper = model.re_zin_approx(parameters.gm, parameters.cgs, parameters.c_f,
                                    amplifier.d.ls + amplifier.d.l_route)
        coil = amplifier.d.coil_resistance(amplifier.d.lg)
        print(f"re_zin_{mode}_ohm = {total:.2f}")
        print(f"re_eq6_{mode}_ohm = {paper:.2f}")
        print(f"re_lg_{mode}_ohm = {coil:.2f}")
        print(f"re_rest_{mode}_ohm = {total - paper - coil:.2f}")
        if mode == "hg":
            iip3 = amplifier.iip3_dbm()
            iip3_stage, iip3_follower = amplifier.iip3_parts_dbm()
            p1db, _, _ = amplifier.p1db_dbm()
            wakeup = amplifier.wakeup_s()

    print(f"s21_err_db = {max(abs(error) for error in errors.values()):.4f}")
    print(f"gamma_err = {max(reflection.values()):.4f}")
    print(f"iip3_dbm = {iip3:.3f}")
    print(f"iip3_stage_dbm = {iip3_stage:.3f}")
    print(f"iip3_follower_dbm = {iip3_follower:.3f}")
    print(f"p1db_dbm = {p1db:.3f}")
    print(f"wakeup_model_ns = {wakeup * 1e9:.2f}")


if __name__ == "__main__":
    main()
