[[corner]]
name = "tt"
lib = ["build/lib/plain/tt/cinaudit.lib"]

[[corner]]
lib = ["build/lib/plain/ss/cinaudit.lib"]
