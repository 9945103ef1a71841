kind = "models
