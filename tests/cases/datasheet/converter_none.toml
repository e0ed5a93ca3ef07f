[models]
no_liberty = "none"
