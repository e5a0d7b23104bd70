# kept at the repository root so pytest puts the root on sys.path and benches imports
