import sys

from kealin import model

# The model's IM3 at 6 dBm must keep 4.5 dB of the specification's -33 dBc in
# hand at tt, because ss_hot reads about 3 dB worse than tt.
IM3_6DBM_TT_MAX_DBC = -37.5


def main(path):
    corner_model = model.load(path)
    if corner_model.corner != "tt":
        raise model.ModelError(f"{path}: a model of {corner_model.corner}, the check is made at tt")
    im3 = model.im3_at(corner_model.stage, model.AGREEMENT_DBM)
    ampm = float(corner_model.stage.am_pm_deg(float(model.dbm(2 * model.tone_for_output(corner_model.stage,
                                                                                         model.AGREEMENT_DBM)))))
    print(f"model at tt, code {corner_model.trim_code}: IM3 {im3:.2f} dBc at 6 dBm, AM-PM {ampm:.2f} deg "
          f"at the 9 dBm peak")
    if im3 > IM3_6DBM_TT_MAX_DBC:
        print(f"model IM3 too high: {im3:.2f} dBc at 6 dBm against {IM3_6DBM_TT_MAX_DBC:g} dBc at tt")
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m benches.model_check MODEL_JSON")
    try:
        sys.exit(main(sys.argv[1]))
    except model.ModelError as error:
        sys.exit(f"model check failed: {error}")
