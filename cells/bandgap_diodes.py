# ======================================================================================================
# bandgap_diodes.py    types out the bandgap's npn13G2 array
# ======================================================================================================

# Prints the diode section of cells/bandgap.spice: 24 unit transistors on node NA against 192 on
# node NC. Paste the output between the section's rules.

UNITS_A = 24
UNITS_C = 192


def main():
    print(f"* {UNITS_A} unit transistors on A against {UNITS_C} on C, typed out by cells/bandgap_diodes.py")
    for index in range(1, UNITS_A + 1):
        print(f"XQA{index:03d} NA NA VSS VSS npn13G2  selft=0")
    print()
    for index in range(1, UNITS_C + 1):
        print(f"XQC{index:03d} NC NC VSS VSS npn13G2  selft=0")


if __name__ == "__main__":
    main()
