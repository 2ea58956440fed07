[[corner]]
name = "tt"
lib = [
  "build/lib/plain/tt/cinaudit.lib",

[[corner]]
name = "ss"
