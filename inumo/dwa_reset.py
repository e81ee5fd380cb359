"""Reset test of the DWA logic in Icarus: unknown outputs after rst."""
from inumo.dwa_bench import simulate

SOURCES = ["benches/dwa_reset.sv", "rtl/dwa.sv"]
PLUSARGS = ["+cycles=1024", "+seed=1"]


def main():
    unknown = simulate("dwa_reset", SOURCES, PLUSARGS, "unknown_outputs")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
