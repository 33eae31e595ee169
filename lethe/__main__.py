import importlib
import sys

MODES = {
    "loop": "lethe.loop",
    "capture": "lethe.capture",
    "logic": "lethe.logic_bench",
    "model": "lethe.model_bench",
    "ring": "lethe.ring",
    "pump": "lethe.pump",
    "corrector": "lethe.corrector",
    "noise": "lethe.noise",
    "extraction": "lethe.extraction",
}


def main():
    if len(sys.argv) < 2 or sys.argv[1] not in MODES:
        sys.exit("usage: python3 -m lethe {%s} [options]" % "|".join(MODES))
    mode = sys.argv.pop(1)
    module = importlib.import_module(MODES[mode])
    sys.exit(module.main())


if __name__ == "__main__":
    main()
