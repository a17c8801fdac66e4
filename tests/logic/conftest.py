# cocotb modules, run inside the simulator by tests/test_logic*.py, not by pytest itself
collect_ignore_glob = ["test_*.py"]
