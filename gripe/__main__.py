from gripe.cli import main

raise SystemExit(main())
