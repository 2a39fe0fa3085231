* second level, reached through $ROOT
rload middle 0 6k
