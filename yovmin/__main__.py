from yovmin.cli import main

raise SystemExit(main())
