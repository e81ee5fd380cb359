"""Reset test of the sinc-cubed decimator in Icarus: unknown outputs after rst, both ratios."""
from inumo.dwa_bench import simulate

SOURCES = ["benches/sinc3_reset.sv", "rtl/sinc3.sv"]
PLUSARGS = ["+cycles=1024", "+seed=1"]


def main():
    unknown = simulate("sinc3_reset", SOURCES, PLUSARGS, "unknown_outputs")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
