# Deliberate test bug: changes one value of the committed nmos tt gm/ID table, as a
# copy left behind after the sweep or the models changed would differ from a fresh build.
import sys

PATH = "tables/gmid/nmos_tt.csv"
ROW = "0.13,0.4,0.60,"

lines = open(PATH).read().split("\n")
for index, line in enumerate(lines):
    if line.startswith(ROW):
        fields = line.split(",")
        fields[3] = f"{float(fields[3]) * 1.001:.4g}"
        lines[index] = ",".join(fields)
        open(PATH, "w").write("\n".join(lines))
        print(f"{PATH}: id of the row {ROW.rstrip(',')} is now {fields[3]}")
        sys.exit(0)
sys.exit(f"{PATH}: no row {ROW.rstrip(',')}")
